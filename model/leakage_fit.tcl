# Bitcell leakage law, its fit to ngspice points, and the readers the model bench needs

namespace eval leakage {
    variable k_over_q 8.617333262e-5
    variable t_ref 300.15

    # Lines of an ngspice log that mean the run or a measure went wrong
    variable error_patterns {
        {^\s*error\b}
        {\mfailed\M}
        {timestep too small}
        {simulation\(s\) aborted}
        {singular matrix}
        {could not find}
        {unknown subckt}
        {no such vector}
        {can't find model}
    }
}

proc leakage::thermal_voltage {celsius} {
    variable k_over_q
    return [expr {$k_over_q * ($celsius + 273.15)}]
}

# law
# params is a dict of is (A), lambda, vb (V), ig (A) and vg (V), as in model/bailrail_model.sv.

proc leakage::subthreshold {params volts celsius} {
    variable t_ref
    set vt [thermal_voltage $celsius]
    set kelvin [expr {$celsius + 273.15}]
    dict with params {
        return [expr {$is * ($kelvin / $t_ref) ** 2 * exp(($lambda * $volts - $vb) / $vt)
                      * (1.0 - exp(-$volts / $vt))}]
    }
}

proc leakage::tunnelling {params volts} {
    dict with params {
        return [expr {$ig * exp($volts / $vg)}]
    }
}

proc leakage::cell {params volts celsius} {
    return [expr {[subthreshold $params $volts $celsius] + [tunnelling $params $volts]}]
}

# least squares
# Normal equations, solved by Gaussian elimination with partial pivoting. The fits here have two or
# three unknowns, so their conditioning is no concern.
proc leakage::least_squares {rows rhs} {
    set n [llength [lindex $rows 0]]
    if {[llength $rows] < $n} {
        error "least squares: [llength $rows] equations for $n unknowns"
    }
    set matrix {}
    for {set i 0} {$i < $n} {incr i} {
        set line {}
        for {set j 0} {$j < $n} {incr j} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach row $rows value $rhs {
            set sum [expr {$sum + [lindex $row $i] * $value}]
        }
        lappend line $sum
        lappend matrix $line
    }

    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set i [expr {$col + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $matrix $i $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $i
            }
        }
        if {abs([lindex $matrix $pivot $col]) < 1e-300} {
            error "least squares: the points do not determine unknown [expr {$col + 1}] of $n"
        }
        set swap [lindex $matrix $col]
        lset matrix $col [lindex $matrix $pivot]
        lset matrix $pivot $swap
        for {set i [expr {$col + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $matrix $i $col] / [lindex $matrix $col $col]}]
            for {set j $col} {$j <= $n} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $col $j]}]
            }
        }
    }

    set solution [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $matrix $i $n]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $matrix $i $j] * [lindex $solution $j]}]
        }
        lset solution $i [expr {$sum / [lindex $matrix $i $i]}]
    }
    return $solution
}

# fit
# points is a list of {volts celsius amps}. The subthreshold part is fitted on the warmer
# temperatures, where it dominates, and the temperature-independent tunnelling part on what the
# subthreshold law leaves at the coldest one. The two linear fits alternate until they agree.
proc leakage::fit {points {rounds 200}} {
    variable t_ref
    set temperatures {}
    foreach point $points {
        if {[llength $point] != 3 || ![string is double -strict [lindex $point 0]]
                || ![string is double -strict [lindex $point 1]] || ![string is double -strict [lindex $point 2]]} {
            error "leakage point '$point' is not three numbers (volts, celsius, amps)"
        }
        lassign $point volts celsius amps
        if {$amps <= 0.0} {
            error "leakage at [format %.3f $volts] V, $celsius C is $amps A, not a positive current"
        }
        lappend temperatures $celsius
    }
    set temperatures [lsort -real -unique $temperatures]
    if {[llength $temperatures] < 3} {
        error "the leakage fit needs three temperatures, got [llength $temperatures]"
    }
    set cold [lindex $temperatures 0]
    set cold_points {}
    set warm_points {}
    set cold_rails {}
    foreach point $points {
        if {[lindex $point 1] == $cold} {
            lappend cold_points $point
            lappend cold_rails [lindex $point 0]
        } else {
            lappend warm_points $point
        }
    }
    if {[llength [lsort -real -unique $cold_rails]] < 2} {
        error "the leakage fit needs two rail voltages at $cold C"
    }

    set params [dict create is 0.0 lambda 0.0 vb 0.0 ig 0.0 vg 1.0]
    for {set round 0} {$round < $rounds} {incr round} {
        set rows {}
        set rhs {}
        foreach point $warm_points {
            lassign $point volts celsius amps
            set vt [thermal_voltage $celsius]
            set channel [expr {$amps - [tunnelling $params $volts]}]
            if {$channel <= 0.0} {
                error "the tunnelling fit leaves no subthreshold current at [format %.3f $volts] V, $celsius C"
            }
            lappend rows [list 1.0 [expr {$volts / $vt}] [expr {-1.0 / $vt}]]
            lappend rhs [expr {log($channel) - 2.0 * log(($celsius + 273.15) / $t_ref)
                               - log(1.0 - exp(-$volts / $vt))}]
        }
        lassign [least_squares $rows $rhs] ln_is lambda vb
        set next [dict create is [expr {exp($ln_is)}] lambda $lambda vb $vb]

        set rows {}
        set rhs {}
        foreach point $cold_points {
            lassign $point volts celsius amps
            set rest [expr {$amps - [subthreshold $next $volts $celsius]}]
            if {$rest <= 0.0} {
                error "the subthreshold law alone exceeds the leakage at [format %.3f $volts] V, $celsius C"
            }
            lappend rows [list 1.0 $volts]
            lappend rhs [expr {log($rest)}]
        }
        lassign [least_squares $rows $rhs] ln_ig slope
        if {$slope <= 0.0} {
            error "the tunnelling leakage at $cold C falls with the rail"
        }
        dict set next ig [expr {exp($ln_ig)}]
        dict set next vg [expr {1.0 / $slope}]

        set change 0.0
        dict for {name value} $next {
            set change [expr {max($change, abs($value - [dict get $params $name]) / max(abs($value), 1e-300))}]
        }
        set params $next
        if {$change < 1e-10} {
            return $params
        }
    }
    error "the leakage fit did not settle in $rounds rounds"
}

# Worst relative misfit over the points, in percent, with its sign
proc leakage::worst_residual_pct {params points} {
    set worst 0.0
    foreach point $points {
        lassign $point volts celsius amps
        set residual [expr {100.0 * ([cell $params $volts $celsius] / $amps - 1.0)}]
        if {abs($residual) > abs($worst)} {
            set worst $residual
        }
    }
    return $worst
}

proc leakage::error_pct {model schematic} {
    if {![string is double -strict $model] || ![string is double -strict $schematic]} {
        error "leakage error: '$model' and '$schematic' must be numbers"
    }
    if {$schematic <= 0.0 || $model <= 0.0} {
        error "leakage error: model $model A and schematic $schematic A must both be positive"
    }
    return [expr {100.0 * ($model - $schematic) / $schematic}]
}

# Current drawn from a rail, from the source's branch current in two windows of a transient. The
# later window counts, and the two must agree within 1 %.
proc leakage::settled {early late what} {
    set early [expr {-$early}]
    set late [expr {-$late}]
    if {$late <= 0.0} {
        error "$what: the rail sources [format %.4g $late] A, not a leakage"
    }
    if {abs($early / $late - 1.0) > 0.01} {
        error "$what: leakage not settled, [format %.4g $early] A and then [format %.4g $late] A"
    }
    return $late
}

# readers

# Measures by name from an ngspice log, checked for errors and for the temperature of the run
proc leakage::measures {log names {celsius {}}} {
    variable error_patterns
    if {![file isfile $log]} {
        error "$log: no such file"
    }
    set stream [open $log]
    set text [read $stream]
    close $stream
    foreach line [split $text \n] {
        # A floating node (a sense amplifier's tail with its rail off) warns during the operating
        # point and the run goes on, so that warning alone is let through.
        if {[regexp -nocase {^\s*warning: singular matrix:\s+check node \S+\s*$} $line]} {
            continue
        }
        foreach pattern $error_patterns {
            if {[regexp -nocase -- $pattern $line]} {
                error "$log: [string trim $line]"
            }
        }
    }
    if {$celsius ne {}} {
        if {![regexp {Doing analysis at TEMP = ([-+0-9.eE]+)} $text -> ran]} {
            error "$log: the run does not state its temperature"
        }
        if {abs($ran - $celsius) > 1e-6} {
            error "$log: ran at $ran C, not at $celsius C"
        }
    }
    set found [dict create]
    foreach name $names {
        if {![regexp -line -nocase -- "^\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
            error "$log: no measure $name"
        }
        if {![string is double -strict $value]} {
            error "$log: measure $name reads '$value', not a number"
        }
        dict set found $name $value
    }
    return $found
}

# Figures printed as "name = number" by the Icarus bench
proc leakage::figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "model bench: $name reads '$value', not a number"
            }
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "model bench: no figure $name"
        }
    }
    return $found
}

# A term of the retention current known at two rails, between and near them. A current that keeps
# its sign is taken as exponential in the rail, as leakage is; one that changes sign as linear.
proc leakage::rail_term {low_volts low_amps high_volts high_amps volts} {
    foreach value [list $low_volts $low_amps $high_volts $high_amps $volts] {
        if {![string is double -strict $value]} {
            error "rail term: '$value' is not a number"
        }
    }
    if {$high_volts <= $low_volts} {
        error "rail term: the rails $low_volts and $high_volts V are not in order"
    }
    set share [expr {($volts - $low_volts) / ($high_volts - $low_volts)}]
    if {$low_amps * $high_amps > 0.0} {
        return [expr {$low_amps * ($high_amps / $low_amps) ** $share}]
    }
    return [expr {$low_amps + ($high_amps - $low_amps) * $share}]
}

# Upper end of the 95 % confidence interval of a sigma estimated from count samples, from the
# chi-square quantile in the Wilson-Hilferty form (within 0.1 % of the tables from 10 samples up).
proc leakage::sigma_bound {sigma count} {
    if {![string is double -strict $sigma] || $sigma < 0.0} {
        error "sigma bound: '$sigma' is not a sigma"
    }
    if {![string is integer -strict $count] || $count < 3} {
        error "sigma bound: '$count' samples are too few"
    }
    set freedom [expr {$count - 1}]
    set spread [expr {2.0 / (9.0 * $freedom)}]
    set quantile [expr {$freedom * (1.0 - $spread - 1.6448536 * sqrt($spread)) ** 3}]
    return [expr {$sigma * sqrt($freedom / $quantile)}]
}

# Model and parameters of one device of a subcircuit, as "model w=... l=..."
proc leakage::device {netlist subckt instance} {
    if {![file isfile $netlist]} {
        error "$netlist: no such file"
    }
    set stream [open $netlist]
    set text [string map [list "\n+" " "] [read $stream]]
    close $stream
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [string equal -nocase [lindex $words 1] $subckt]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && $first eq [string tolower $instance]} {
            if {[llength $words] < 6} {
                error "$netlist: $instance of $subckt is not a MOS instance"
            }
            return [lrange $words 5 end]
        }
    }
    error "$netlist: no $instance in subcircuit $subckt"
}
