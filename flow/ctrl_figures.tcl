# Readers for the controller flow's reports, shared by flow/ctrl_flow.tcl and its tests

namespace eval ctrl_figures {}

proc ctrl_figures::read_text {path what} {
    if {![file isfile $path]} {
        error "$what $path is missing"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# Violations in the detailed router's DRC report, one "violation type:" entry each. An empty
# report is a clean route, while a missing one means the router never finished.
proc ctrl_figures::route_violations {path} {
    set text [read_text $path "route report"]
    set count [llength [regexp -all -inline -line -nocase {^\s*violation type\s*:} $text]]
    if {$count == 0 && [string trim $text] ne {}} {
        error "route report $path has text but no violation entry"
    }
    return $count
}

# The last "Number of violations = N" in the detailed router's log
proc ctrl_figures::router_log_violations {path} {
    set text [read_text $path "router log"]
    set counts [regexp -all -inline {Number of violations\s*=\s*(\d+)} $text]
    if {[llength $counts] == 0} {
        error "router log $path has no violation count"
    }
    return [lindex $counts end]
}

# A worst slack from OpenSTA, in ns. With no constrained path it gives about 1e30, which is no
# figure.
proc ctrl_figures::slack {value} {
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $number $value] || abs($value) > 1e3} {
        error "worst slack is not a finite time: $value"
    }
    return [format %.4f $value]
}

# The "figure NAME = VALUE" lines of the slack report, each name exactly once
proc ctrl_figures::report_figures {path names} {
    set text [read_text $path "slack report"]
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^figure (\S+) = (\S+)$} $text] {
        if {[dict exists $figures $name]} {
            error "slack report $path gives $name twice"
        }
        dict set figures $name [slack $value]
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "slack report $path has no $name"
        }
    }
    return $figures
}
