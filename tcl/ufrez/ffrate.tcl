# Highest PRBS7 rate of two cml_latch cells as a master-slave flip-flop

package require Tcl 8.6
if {[catch {package require ufrez::spice 1.0}]} {
    lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
    package require ufrez::spice 1.0
}

namespace eval ufrez::ffrate {
    namespace export prbs7 stream timing cells deck read_run evaluate verdict \
        rate_rule scan run_decks run_one report main

    # study grid, Gb/s
    variable rates {}
    for {set rate 20} {$rate <= 300} {incr rate 10} {
        lappend rates $rate
    }

    variable phases 8
    variable points 16
    variable bits 127
    variable lead 16
    variable latency_max 4
    variable edge_fraction 0.2
    variable eye_fraction 0.2

    # The cell's stated single-ended swing, the specification's swing_min
    # row. A reference swing of Q - Q_N under twice it fails the bench, as
    # does an output that spans less at the lowest rate.
    variable swing_min_v 0.25
    variable swing_floor_v [expr {2 * $swing_min_v}]

    # A run with no wrong bit always has an eye above zero, so we take an
    # eye the report would print as 0.0000 V as zero. It fails the bench.
    variable eye_zero_v 0.00005

    variable seed {1 1 1 1 1 1 1}

    # fixed max step of UI/32, and a run stops after 8 times the points
    # that step alone would take
    variable steps_per_ui 32
    variable step_cap_factor 8

    # The step cap bounds every run. The runner's own clock is only a
    # backstop against a hung process, so it is set far past any run.
    variable backstop_seconds 86400


    variable cell_ports {
        cml_latch {D D_N CK CK_N Q Q_N VB VCC VEE}
        cml_bias {VB VCC VEE}
    }

}

# Bits of x^7 + x^6 + 1, the register's oldest bit out first, so the
# seed itself opens the sequence
proc ufrez::ffrate::prbs7 {count {start {}}} {
    variable seed
    if {$start eq ""} {
        set start $seed
    }
    if {[llength $start] != 7 || [llength [lsearch -all -not -regexp $start {^[01]$}]]
            || [lsearch -exact $start 1] < 0} {
        error "PRBS7 seed '$start' is not 7 bits with a 1 among them"
    }
    set register $start
    set sequence {}
    while {[llength $sequence] < $count} {
        lappend sequence [lindex $register 0]
        set register [concat [lrange $register 1 end] \
            [expr {[lindex $register 0] ^ [lindex $register 1]}]]
    }
    return $sequence
}

# The driven data: the PRBS7 period repeated, with the lead bits taken
# from its end so the judged bits are the period from the seed
proc ufrez::ffrate::stream {count} {
    variable bits
    variable lead
    set period [prbs7 $bits]
    set data {}
    for {set position 0} {$position < $count} {incr position} {
        lappend data [lindex $period [expr {($position - $lead) % $bits}]]
    }
    return $data
}

# Sizes of one run at a rate in Gb/s: times in seconds, the step cap, and
# the sample indices on the UI/points grid that the deck echoes
proc ufrez::ffrate::timing {rate} {
    variable rates
    variable points
    variable bits
    variable lead
    variable latency_max
    variable steps_per_ui
    variable step_cap_factor
    if {$rate ni $rates} {
        error "$rate Gb/s is not on the grid ([lindex $rates 0] to [lindex $rates end] Gb/s)"
    }
    set ui [expr {1e-9 / $rate}]
    set count [expr {$lead + $bits + $latency_max + 1}]
    return [dict create ui $ui count $count \
        tstop [expr {$count * $ui}] tstep [expr {$ui / $points}] tmax [expr {$ui / $steps_per_ui}] \
        step_cap [expr {$step_cap_factor * $steps_per_ui * $count}] \
        first [expr {$lead * $points}] last [expr {($lead + $bits + $latency_max) * $points - 1}]]
}

# The bench's two subcircuits in a netlist file: a dict from cell to its
# name as written and its ports in the file's order
proc ufrez::ffrate::cells {file} {
    variable cell_ports
    set netlist [ufrez::spice::read_netlist $file]
    set found [dict create]
    dict for {cell wanted} $cell_ports {
        set name [ufrez::spice::find_subckt $netlist $cell]
        if {$name eq ""} {
            error "no .subckt $cell in netlist $file"
        }
        set ports [dict get $netlist $name ports]
        if {[lsort [string toupper $ports]] ne [lsort $wanted]} {
            error "$cell in $file has ports '$ports', not $wanted in some order"
        }
        dict set found $cell [dict create name $name ports $ports]
    }
    return $found
}

# An X line with its nodes by port name, in the netlist's port order
proc ufrez::ffrate::place {instance cell nets} {
    set nodes {}
    foreach port [dict get $cell ports] {
        lappend nodes [dict get $nets [string toupper $port]]
    }
    return "$instance [join $nodes] [dict get $cell name]"
}

# PWL pairs of one data side, edges centred on the bit boundaries
proc ufrez::ffrate::pwl {data ui high low edge} {
    set half [expr {$edge * $ui / 2}]
    set level [expr {[lindex $data 0] ? $high : $low}]
    set pairs [list "0 $level"]
    for {set position 1} {$position < [llength $data]} {incr position} {
        if {[lindex $data $position] == [lindex $data $position-1]} {
            continue
        }
        set next [expr {[lindex $data $position] ? $high : $low}]
        lappend pairs [format "%.9g %s" [expr {$position * $ui - $half}] $level] \
            [format "%.9g %s" [expr {$position * $ui + $half}] $next]
        set level $next
    }
    return $pairs
}

proc ufrez::ffrate::source {name node pairs} {
    set lines [list "$name $node 0 PWL("]
    for {set index 0} {$index < [llength $pairs]} {incr index 8} {
        lappend lines "+ [join [lrange $pairs $index $index+7]]"
    }
    lappend lines "+ )"
    return [join $lines \n]
}

proc ufrez::ffrate::deck {corner netlist cells rate phase} {
    variable phases
    variable edge_fraction
    variable points
    if {![string is integer -strict $phase] || $phase < 0 || $phase >= $phases} {
        error "phase '$phase' is not one of 0 to [expr {$phases - 1}]"
    }
    set header [ufrez::spice::header $corner]
    set timing [timing $rate]
    set vdd [dict get [ufrez::spice::corner $corner] vdd]
    set high $vdd
    set low [format %.6g [expr {$vdd - 0.3}]]
    set middle [format %.6g [expr {$vdd - 0.15}]]
    set ui [dict get $timing ui]
    set data [stream [dict get $timing count]]
    set latch [dict get $cells cml_latch]
    set degrees [expr {360.0 * $phase / $phases}]

    set lines [list "* ffrate cml_latch flip-flop, $corner, $rate Gb/s, phase $phase of $phases" \
        $header ".include \"[file normalize $netlist]\"" "" \
        "vcc vcc 0 $vdd" \
        [place xbias [dict get $cells cml_bias] {VB vb VCC vcc VEE 0}] ""]

    # data at L1, ideal differential
    lappend lines "* data" \
        [source vdata d [pwl $data $ui $high $low $edge_fraction]] \
        [source vdatan dn [pwl $data $ui $low $high $edge_fraction]] ""

    # clock at L1 into followers for L2
    lappend lines "* clock" \
        [format "vclock clock 0 SIN(%s 0.15 %.9g 0 0 %g)" $middle [expr {$rate * 1e9}] $degrees] \
        [format "vclockn clockn 0 SIN(%s -0.15 %.9g 0 0 %g)" $middle [expr {$rate * 1e9}] $degrees] \
        "xqclock vcc clock ck 0 npn13G2 Nx=1" \
        "xrclock ck 0 0 rppd w=1u l=9u" \
        "xqclockn vcc clockn ckn 0 npn13G2 Nx=1" \
        "xrclockn ckn 0 0 rppd w=1u l=9u" ""

    # master transparent while the clock is low, slave while it is high
    lappend lines "* flip-flop" \
        [place xmaster $latch {D d D_N dn CK ckn CK_N ck Q m Q_N mn VB vb VCC vcc VEE 0}] \
        [place xslave $latch {D m D_N mn CK ck CK_N ckn Q q Q_N qn VB vb VCC vcc VEE 0}] ""

    # fan-out of one, held transparent through followers of its own
    lappend lines "* load" \
        "vholdn holdn 0 $low" \
        "xqhold vcc vcc hold 0 npn13G2 Nx=1" \
        "xrhold hold 0 0 rppd w=1u l=9u" \
        "xqholdn vcc holdn holdl 0 npn13G2 Nx=1" \
        "xrholdn holdl 0 0 rppd w=1u l=9u" \
        [place xload $latch {D q D_N qn CK hold CK_N holdl Q lq Q_N lqn VB vb VCC vcc VEE 0}] ""

    lappend lines .control "set num_threads=1" \
        "stop after [dict get $timing step_cap]" \
        [format "tran %.9g %.9g 0 %.9g" [dict get $timing tstep] [dict get $timing tstop] [dict get $timing tmax]] \
        "let ffrate_points = length(time)" \
        "let ffrate_end = time\[length(time) - 1\]" \
        "print ffrate_points ffrate_end" \
        "linearize v(q) v(qn)" \
        "let ffrate_difference = v(q) - v(qn)" \
        "let ffrate_index = [dict get $timing first]" \
        "while ffrate_index <= [dict get $timing last]" \
        "let ffrate_value = ffrate_difference\[ffrate_index\]" \
        "echo \"ffrate_sample \$&ffrate_index v \$&ffrate_value\"" \
        "let ffrate_index = ffrate_index + 1" \
        end \
        "echo $ufrez::spice::marker" .endc .end
    return [join $lines \n]\n
}

# The samples of Q - Q_N from one run's output, checked: a list from the
# timing's first index to its last
proc ufrez::ffrate::read_run {output timing} {
    if {[regexp -line {condition met: stop\s+after\s+(\d+)} $output -> count]} {
        error "ngspice ran past its step-count limit of $count points"
    }
    ufrez::spice::check $output
    set values [ufrez::spice::read_values $output {ffrate_points ffrate_end}]
    set end [dict get $values ffrate_end]
    set tstop [dict get $timing tstop]
    if {$end < $tstop * (1 - 1e-6)} {
        error "transient ends at $end s, before $tstop s"
    }
    if {[dict get $values ffrate_points] > [dict get $timing step_cap]} {
        error "transient took [dict get $values ffrate_points] points, past the cap of [dict get $timing step_cap]"
    }

    set records [ufrez::spice::read_records $output ffrate_sample 1]
    set first [dict get $timing first]
    set last [dict get $timing last]
    dict for {index record} $records {
        if {![string is integer -strict $index] || $index < $first || $index > $last} {
            error "ffrate_sample index '$index' is outside $first to $last"
        }
        if {[dict keys $record] ne "v"} {
            error "ffrate_sample $index gives '[dict keys $record]', not v"
        }
    }
    set samples {}
    for {set index $first} {$index <= $last} {incr index} {
        if {![dict exists $records $index]} {
            error "no ffrate_sample $index in the ngspice output"
        }
        lappend samples [dict get $records $index v]
    }
    return $samples
}

# The best latency and sample point of one run: sample
# (bit + latency) * points + point holds expected bit bit. The fewest
# wrong bits win, then the widest eye, then the first in order of latency
# and point. The swing is taken only on bits inside runs of three or
# more, because at a marginal phase or a late point the bits next to a
# change are runts or already moving; it is empty where one value has no
# such bit.
proc ufrez::ffrate::evaluate {samples expected points latency_max} {
    set count [llength $expected]
    set needed [expr {($count + $latency_max) * $points}]
    if {[llength $samples] != $needed} {
        error "[llength $samples] samples for $count bits at $points points and latencies to $latency_max, not $needed"
    }
    if {[lsearch -exact $expected 0] < 0 || [lsearch -exact $expected 1] < 0
            || [llength [lsearch -all -not -regexp $expected {^[01]$}]]} {
        error "expected bits '$expected' are not ones and zeros of both values"
    }
    foreach value $samples {
        if {![ufrez::spice::is_number $value]} {
            error "sample '$value' is not a number"
        }
    }

    set best {}
    for {set latency 0} {$latency <= $latency_max} {incr latency} {
        for {set point 0} {$point < $points} {incr point} {
            set errors 0
            set levels {0 {} 1 {}}
            set settled {0 {} 1 {}}
            set index [expr {$latency * $points + $point}]
            for {set position 0} {$position < $count} {incr position} {
                set bit [lindex $expected $position]
                set value [lindex $samples $index]
                incr index $points
                dict lappend levels $bit $value
                if {$bit eq [lindex $expected $position-1] && $bit eq [lindex $expected $position+1]} {
                    dict lappend settled $bit $value
                }
                if {$bit ? $value <= 0 : $value >= 0} {
                    incr errors
                }
            }
            set eye [expr {[tcl::mathfunc::min {*}[dict get $levels 1]]
                - [tcl::mathfunc::max {*}[dict get $levels 0]]}]
            if {$best ne ""} {
                set held_errors [dict get $best errors]
                if {$errors > $held_errors || ($errors == $held_errors && $eye <= [dict get $best eye])} {
                    continue
                }
            }
            set swing {}
            if {[llength [dict get $settled 1]] && [llength [dict get $settled 0]]} {
                set swing [expr {[mean [dict get $settled 1]] - [mean [dict get $settled 0]]}]
            }
            set best [dict create latency $latency point $point errors $errors eye $eye swing $swing]
        }
    }
    dict set best span [expr {[tcl::mathfunc::max {*}$samples] - [tcl::mathfunc::min {*}$samples]}]
    return $best
}

proc ufrez::ffrate::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Pass or fail of one judged run against a differential swing. With no
# wrong bit, a swing under the floor or an eye of zero is an error,
# because a dead latch gives both and would otherwise pass.
proc ufrez::ffrate::verdict {result swing} {
    variable eye_fraction
    variable swing_min_v
    variable swing_floor_v
    variable eye_zero_v
    if {[dict get $result errors] > 0} {
        return fail
    }
    if {![ufrez::spice::is_number $swing]} {
        error "reference swing '$swing' is not a number"
    }
    if {$swing < $swing_floor_v} {
        error [format "reference swing %.4g V of Q - Q_N is under the cell's stated swing of %g V\
            (%g V single-ended)" $swing $swing_floor_v $swing_min_v]
    }
    set eye [dict get $result eye]
    if {$eye < $eye_zero_v} {
        error [format "eye of %.4g V with no wrong bit is zero (under %g V)" $eye $eye_zero_v]
    }
    if {$eye >= $eye_fraction * $swing} {
        return pass
    }
    return fail
}

# The reported rate from a dict of rate to pass or fail: the last pass
# before the first fail on the grid
proc ufrez::ffrate::rate_rule {verdicts} {
    variable rates
    dict for {rate outcome} $verdicts {
        if {$rate ni $rates} {
            error "verdict at $rate Gb/s, which is not on the grid"
        }
        if {$outcome ni {pass fail}} {
            error "verdict '$outcome' at $rate Gb/s is neither pass nor fail"
        }
    }
    set last {}
    foreach rate $rates {
        if {![dict exists $verdicts $rate]} {
            error "no verdict at $rate Gb/s, so the rate is undecided"
        }
        if {[dict get $verdicts $rate] eq "fail"} {
            if {$last eq ""} {
                return "below $rate Gb/s"
            }
            return "$last Gb/s"
        }
        set last $rate
    }
    return "at least $last Gb/s"
}

# Scans the grid. runner is a command that takes a rate and a list of
# phases and gives back one ngspice output for each; phases go to it in
# batches of cores, and the first passing phase of the first batch that
# has one wins. Any run that errors fails the scan, even one past the
# first passing phase of its batch.
proc ufrez::ffrate::scan {runner cores} {
    variable rates
    variable phases
    variable points
    variable bits
    variable latency_max
    variable swing_floor_v
    if {![string is integer -strict $cores] || $cores < 1} {
        error "core count '$cores' is not a whole number of 1 or more"
    }
    set expected [prbs7 $bits]
    set swing {}
    set verdicts [dict create]
    set details {}
    set runs 0
    foreach rate $rates {
        set timing [timing $rate]
        set tried {}
        set passed {}
        for {set first 0} {$first < $phases && $passed eq ""} {incr first $cores} {
            set batch {}
            for {set phase $first} {$phase < min($first + $cores, $phases)} {incr phase} {
                lappend batch $phase
            }
            set outputs [{*}$runner $rate $batch]
            if {[llength $outputs] != [llength $batch]} {
                error "$rate Gb/s: [llength $outputs] outputs for phases $batch"
            }
            incr runs [llength $batch]

            # every output read before any is judged
            set results {}
            foreach phase $batch output $outputs {
                if {[catch {evaluate [read_run $output $timing] $expected $points $latency_max} result]} {
                    error "$rate Gb/s, phase $phase: $result"
                }
                lappend results [dict replace $result phase $phase]
            }
            foreach result $results {
                set reference [expr {$swing eq "" ? [dict get $result swing] : $swing}]
                if {[catch {verdict $result $reference} outcome]} {
                    error "$rate Gb/s, phase [dict get $result phase]: $outcome"
                }

                # A dead output with wrong bits would otherwise end the
                # scan as an ordinary "below" result.
                if {$outcome eq "fail" && $rate == [lindex $rates 0] && [dict get $result span] < $swing_floor_v} {
                    error [format "%s Gb/s, phase %d: Q - Q_N spans only %.4g V, under the cell's stated\
                        swing of %g V" $rate [dict get $result phase] [dict get $result span] $swing_floor_v]
                }
                dict set result verdict $outcome
                lappend tried $result
                if {$passed eq "" && [dict get $result verdict] eq "pass"} {
                    set passed $result
                }
            }
        }
        set outcome [expr {$passed eq "" ? "fail" : "pass"}]
        dict set verdicts $rate $outcome
        if {$outcome eq "pass" && $swing eq ""} {
            set swing [dict get $passed swing]
        }
        lappend details [dict create rate $rate verdict $outcome passed $passed tried $tried]
        if {$outcome eq "fail"} {
            break
        }
    }
    return [dict create rate [rate_rule $verdicts] verdicts $verdicts swing $swing \
        runs $runs details $details]
}

# Decks through the house runner, at most cores at a time, outputs in
# order; a run that failed at its step cap says so
proc ufrez::ffrate::run_decks {decks cores} {
    variable backstop_seconds
    if {![catch {ufrez::spice::run_many $decks $cores $backstop_seconds} outputs]} {
        return $outputs
    }

    # ngspice 45 notes the stop on stderr
    foreach deck $decks {
        foreach log [list [file rootname $deck].err [file rootname $deck].log] {
            if {[file readable $log]
                    && [regexp -line {condition met: stop\s+after\s+(\d+)} [ufrez::spice::read_text $log log] -> count]} {
                error "ngspice on $deck ran past its step-count limit of $count points (log $log)"
            }
        }
    }
    error $outputs
}

# The real runner: a deck for each phase in its own folder, run in parallel
proc ufrez::ffrate::bench_runner {folder corner netlist cells cores rate batch} {
    set decks {}
    foreach phase $batch {
        lappend decks [ufrez::spice::write_deck [file join $folder ${rate}g_phase$phase] ffrate \
            [deck $corner $netlist $cells $rate $phase]]
    }
    if {[catch {run_decks $decks $cores} outputs]} {
        error "$rate Gb/s, phases $batch: $outputs"
    }
    return $outputs
}

proc ufrez::ffrate::report {corner netlist scan cores seconds} {
    variable rates
    variable phases
    variable points
    variable bits
    variable lead
    variable edge_fraction
    variable eye_fraction
    variable swing_min_v
    variable swing_floor_v
    variable eye_zero_v
    variable steps_per_ui
    variable step_cap_factor
    variable seed
    set settings [ufrez::spice::corner $corner]
    set lines [list \
        "ffrate: two cml_latch cells as a master-slave flip-flop, corner $corner\
            ([dict get $settings mos], [dict get $settings hbt], [dict get $settings res],\
            [dict get $settings cap], [dict get $settings dio], VCC [dict get $settings vdd] V,\
            [dict get $settings temp] C)" \
        "netlist: [file normalize $netlist]" \
        "data: PRBS7 (x^7 + x^6 + 1, seed [join $seed {}]), $bits bits after $lead lead bits,\
            NRZ at L1 with edges of [expr {round($edge_fraction * 100)}] % of a UI,\
            from ideal differential sources" \
        "clock: sine at the data rate, differential at L1, to L2 through npn13G2 Nx=1\
            followers with rppd sinks" \
        "load: a third cml_latch held transparent through followers; VB from one cml_bias" \
        "runs: one ngspice thread each, max step UI/$steps_per_ui, stopped as an error\
            after [expr {$step_cap_factor * $steps_per_ui}] points per driven bit (ngspice stop after)" \
        "phase k: the clock sine leads by k x [expr {360 / $phases}] degrees of $phases,\
            the data edges stay put" \
        "point k: Q - Q_N sampled k/$points UI after the data edge, a whole number of\
            bits (the latency) later; pass needs all $bits bits right and an eye of at least\
            [expr {round($eye_fraction * 100)}] % of the swing at [lindex $rates 0] Gb/s" \
        "swing: mean Q - Q_N of the ones minus that of the zeros, on the bits inside runs\
            of three or more, at the passing phase and point of [lindex $rates 0] Gb/s.\
            The bench fails on a swing under [format %g $swing_floor_v] V (twice the stated\
            [format %g $swing_min_v] V single-ended) or a run with no wrong bit and an eye\
            under [format %g $eye_zero_v] V"]
    foreach detail [dict get $scan details] {
        set rate [dict get $detail rate]
        set tried [dict get $detail tried]
        if {[dict get $detail verdict] eq "pass"} {
            set result [dict get $detail passed]
            set latency [dict get $result latency]
            lappend lines [format "%d Gb/s pass: phase %d, point %d, latency %d %s, eye %.4f V, %d runs" \
                $rate [dict get $result phase] [dict get $result point] $latency \
                [expr {$latency == 1 ? "bit" : "bits"}] [dict get $result eye] [llength $tried]]
            continue
        }
        set failures {}
        foreach result $tried {
            lappend failures [format "phase %d %d wrong, eye %.4f V" [dict get $result phase] \
                [dict get $result errors] [dict get $result eye]]
        }
        lappend lines "$rate Gb/s fail: [join $failures {; }]"
    }
    set swing [dict get $scan swing]
    if {$swing ne ""} {
        lappend lines [format "swing_v = %.4f" $swing] \
            [format "eye_limit_v = %.4f" [expr {$eye_fraction * $swing}]]
    }
    lappend lines "max_rate: [dict get $scan rate]" \
        "runs = [dict get $scan runs]" "cores = $cores" "wall_s = $seconds"
    return [join $lines \n]\n
}

proc ufrez::ffrate::main {arguments} {
    set usage "usage: ffrate.tcl CORNER NETLIST OUTFILE ?CORES?"
    if {[llength $arguments] < 3 || [llength $arguments] > 4} {
        error $usage
    }
    lassign $arguments corner netlist outfile cores
    if {$cores eq ""} {
        set cores 2
    }
    if {![string is integer -strict $cores] || $cores < 1} {
        error "$usage (CORES '$cores' is not a whole number of 1 or more)"
    }

    # a report left from an earlier run must not stand for this one
    file delete $outfile
    ufrez::spice::header $corner
    set cells [cells $netlist]
    set folder [file normalize [file rootname $outfile]_runs]
    file delete -force $folder
    set started [clock milliseconds]
    set scan [scan [list ufrez::ffrate::bench_runner $folder $corner $netlist $cells $cores] $cores]
    set seconds [expr {([clock milliseconds] - $started) / 1000}]
    set text [report $corner $netlist $scan $cores $seconds]
    set handle [open $outfile.new w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $outfile.new $outfile
    puts -nonewline $text
}

package provide ufrez::ffrate 1.0

if {[info script] eq $::argv0} {
    if {[catch {ufrez::ffrate::main $::argv} message]} {
        puts stderr "ffrate: $message"
        exit 1
    }
    exit 0
}
