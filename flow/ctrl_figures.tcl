# Readers for the controller's timing reports, shared by flow/ctrl_flow.tcl, flow/ctrl_sta.tcl and
# their tests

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

# Worst slack of each section of a timing report from flow/ctrl_report.tcl. A section starts with
# "section KIND_CORNER" and holds report_checks paths, each with its type, corner and one slack.
# Every section asked for must be there with at least one path, and a path that can't be read or
# has no slack fails the report.
proc ctrl_figures::path_slacks {path sections} {
    set text [read_text $path "timing report"]
    set chunks [regexp -all -inline -line -indices {^section \S+$} $text]
    if {[llength $chunks] == 0} {
        error "timing report $path has no section"
    }
    if {[string trim [string range $text 0 [lindex $chunks 0 0]-1]] ne {}} {
        error "timing report $path has text before its first section"
    }
    set worst [dict create]
    foreach range $chunks next [concat [lrange $chunks 1 end] [list [list [string length $text] {}]]] {
        set name [lindex [string range $text {*}$range] 1]
        set body [string range $text [lindex $range 1]+1 [lindex $next 0]-1]
        if {$name ni $sections} {
            error "timing report $path has an unexpected section $name"
        }
        if {[dict exists $worst $name]} {
            error "timing report $path gives section $name twice"
        }
        dict set worst $name [section_slack $body $name]
    }
    foreach name $sections {
        if {![dict exists $worst $name]} {
            error "timing report $path has no section $name"
        }
    }
    return $worst
}

proc ctrl_figures::section_slack {body name} {
    if {![regexp {^(setup|hold)_(\S+)$} $name -> kind corner]} {
        error "section $name is not KIND_CORNER"
    }
    set type [dict get {setup max hold min} $kind]
    set starts [regexp -all -inline -line -indices {^Startpoint: } $body]
    if {[llength $starts] == 0} {
        error "section $name has no path"
    }
    if {[string trim [string range $body 0 [lindex $starts 0 0]-1]] ne {}} {
        error "section $name has text before its first path"
    }
    set worst {}
    foreach start $starts next [concat [lrange $starts 1 end] [list [list [string length $body] {}]]] {
        set block [string range $body [lindex $start 0] [lindex $next 0]-1]
        regexp {^Startpoint: ([^\n]*)} $block -> from
        set where "path from $from in section $name"
        if {[regexp -nocase {unconstrained} $block]} {
            error "$where is unconstrained"
        }
        if {![regexp -line {^Path Type: (\S+)$} $block -> found] || $found ne $type} {
            error "$where is not of type $type"
        }
        if {![regexp -line {^Corner: (\S+)$} $block -> found] || $found ne $corner} {
            error "$where is not at corner $corner"
        }
        set slacks [regexp -all -inline -line {^\s*(\S+)\s+slack \((MET|VIOLATED)\)$} $block]
        if {[llength $slacks] != 3} {
            error "$where has [expr {[llength $slacks] / 3}] slack lines, not one"
        }
        lassign $slacks -> value verdict
        set value [slack $value]
        if {($value < 0) != ($verdict eq "VIOLATED")} {
            error "$where has slack $value marked $verdict"
        }
        if {$worst eq {} || $value < $worst} {
            set worst $value
        }
    }
    return $worst
}

# Runs a tool with its output in a log, and stops the calling script if it fails
proc ctrl_figures::run {caller log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        puts stderr "$caller: [lindex $args 0] failed ($message), see $log"
        exit 1
    }
}

# Stops the calling script unless each of the named variables is set
proc ctrl_figures::require_env {caller names} {
    foreach name $names {
        if {![info exists ::env($name)] || $::env($name) eq {}} {
            puts stderr "$caller: $name is not set"
            exit 2
        }
    }
}
