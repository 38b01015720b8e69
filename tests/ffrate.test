package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ufrez::ffrate

set cases [file join $here cases ffrate]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] ufrez-ffrate-test-[pid]]
file mkdir $scratch

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    if {![string match $pattern $message]} {
        return "wrong error: $message"
    }
    return failed
}

proc case_text {name} {
    ufrez::spice::read_text [file join $::cases $name] {test case}
}

# a hand-written samples file: rows of UI slots, # lines skipped
proc case_samples {name} {
    set samples {}
    foreach line [split [case_text $name] \n] {
        if {[string index [string trim $line] 0] ne "#"} {
            lappend samples {*}$line
        }
    }
    return $samples
}

set hand_bits {1 0 1 1 1 0 0 0 1 0}
set small_timing {tstop 1e-9 step_cap 1000 first 4 last 7}
set prbs [ufrez::ffrate::prbs7 127]

# Bench-sized samples of a ramp that peaks at the end of each output bit,
# delay points after the data; flips lists bits given the wrong sign
proc ramp {delay amplitude {flips {}}} {
    set samples {}
    set count [expr {(127 + $ufrez::ffrate::latency_max) * 16}]
    for {set index 0} {$index < $count} {incr index} {
        set position [expr {$index - $delay}]
        set bit [expr {$position / 16}]
        set level [expr {[lindex $::prbs [expr {$bit % 127}]] ? 1 : -1}]
        if {$bit in $flips} {
            set level [expr {-$level}]
        }
        lappend samples [expr {$level * $amplitude * (($position % 16) + 1) / 16.0}]
    }
    return $samples
}

# ngspice output as the bench deck prints it at a rate
proc output {rate samples} {
    set timing [ufrez::ffrate::timing $rate]
    set lines [list "ffrate_points = 5.0e+03" "ffrate_end = [dict get $timing tstop]"]
    set index [dict get $timing first]
    foreach value $samples {
        lappend lines [format "ffrate_sample %d v %.6g" $index $value]
        incr index
    }
    lappend lines ufrez_deck_done
    return [join $lines \n]\n
}

# A runner from a plan: a dict from rate to the outcome of each phase (a
# phase past the list takes the last). Outcomes: pass or pass:AMPLITUDE,
# fail (one wrong bit), case:FILE, crash. Calls are kept in ::calls.
proc fake {plan rate batch} {
    lappend ::calls [list $rate $batch]
    set outputs {}
    foreach phase $batch {
        if {![dict exists $plan $rate]} {
            error "test plan has no $rate Gb/s"
        }
        set outcomes [dict get $plan $rate]
        set outcome [lindex $outcomes [expr {min($phase, [llength $outcomes] - 1)}]]
        switch -glob -- $outcome {
            pass {lappend outputs [output $rate [ramp 0 0.3]]}
            pass:* {lappend outputs [output $rate [ramp 0 [string range $outcome 5 end]]]}
            fail {lappend outputs [output $rate [ramp 0 0.3 {40}]]}
            fail:* {lappend outputs [output $rate [ramp 0 [string range $outcome 5 end] {40}]]}
            case:* {lappend outputs [case_text [string range $outcome 5 end]]}
            crash {error "ngspice on phase $phase exited with status 1"}
        }
    }
    return $outputs
}

proc scan_plan {plan {cores 1}} {
    set ::calls {}
    ufrez::ffrate::scan [list fake $plan] $cores
}

# every grid rate with the same outcomes, or those below stop, which
# fails, to keep a scan short
proc plan_all {outcomes {stop {}}} {
    set plan {}
    foreach rate $ufrez::ffrate::rates {
        if {$rate eq $stop} {
            dict set plan $rate fail
            break
        }
        dict set plan $rate $outcomes
    }
    return $plan
}

# PRBS7
test prbs-first-bits {x^7 + x^6 + 1 from seed 1111111 opens with its known 16 bits} -body {
    join [ufrez::ffrate::prbs7 16] {}
} -result 1111111000000100

test prbs-period {the sequence repeats after 127 bits and holds 64 ones in a period} -body {
    set long [ufrez::ffrate::prbs7 254]
    set period [lrange $long 0 126]
    list [expr {$period eq [lrange $long 127 end]}] [llength [lsearch -all $period 1]]
} -result {1 64}

test prbs-bad-seed {an all-zero or garbled seed fails} -body {
    list [fails {ufrez::ffrate::prbs7 8 {0 0 0 0 0 0 0}} {*seed*}] \
        [fails {ufrez::ffrate::prbs7 8 {1 1 1 1 1 1 2}} {*seed*}] \
        [fails {ufrez::ffrate::prbs7 8 {1 1 1}} {*seed*}]
} -result {failed failed failed}

test stream-lead {the lead bits end the period, so the judged bits start at the seed} -body {
    set data [ufrez::ffrate::stream 150]
    list [expr {[lrange $data 16 142] eq $prbs}] [expr {[lrange $data 0 15] eq [lrange $prbs end-15 end]}] \
        [expr {[lrange $data 143 end] eq [lrange $prbs 0 6]}]
} -result {1 1 1}

# bit comparison
test compare-clean {the hand-written clean case passes at its one-slot latency and point 2} -body {
    set result [ufrez::ffrate::evaluate [case_samples clean.samples] $hand_bits 4 2]
    list [dict get $result latency] [dict get $result point] [dict get $result errors] \
        [format %.2f [dict get $result eye]] [ufrez::ffrate::verdict $result [dict get $result swing]]
} -result {1 2 0 0.56 pass}

test compare-swing {the swing is taken inside runs of three only} -body {
    format %.3f [dict get [ufrez::ffrate::evaluate [case_samples clean.samples] $hand_bits 4 2] swing]
} -result 0.600

test compare-swing-none {with no run of three of one value the swing is empty, and a clean run on it fails} -body {
    set result [ufrez::ffrate::evaluate {0.3 -0.3 0.3 0.3 -0.3} {1 0 1 1 0} 1 0]
    list [dict get $result swing] [fails {ufrez::ffrate::verdict $result [dict get $result swing]} {*'' is not a number*}]
} -result {{} failed}

test compare-flipped {one flipped bit fails} -body {
    set result [ufrez::ffrate::evaluate [case_samples flipped.samples] $hand_bits 4 2]
    list [dict get $result errors] [ufrez::ffrate::verdict $result 0.6]
} -result {1 fail}

test compare-zero {a sample of exactly zero is a wrong bit either way} -body {
    set one [ufrez::ffrate::evaluate {0.0 -0.3} {1 0} 1 0]
    set zero [ufrez::ffrate::evaluate {0.3 0.0} {1 0} 1 0]
    list [dict get $one errors] [dict get $zero errors]
} -result {1 1}

test compare-count {a sample list of the wrong length fails} -body {
    fails {ufrez::ffrate::evaluate [lrange [case_samples clean.samples] 0 end-1] $hand_bits 4 2} {*47 samples*not 48*}
} -result failed

test compare-garbled {a sample that is not a number fails} -body {
    set samples [lreplace [case_samples clean.samples] 6 6 0.28V]
    fails {ufrez::ffrate::evaluate $samples $hand_bits 4 2} {*'0.28V' is not a number*}
} -result failed

test compare-one-value {expected bits of one value only fail} -body {
    fails {ufrez::ffrate::evaluate {0.3 0.3} {1 1} 1 0} {*both values*}
} -result failed

# alignment
test align-shift {a known delay of 2 bits and 9 points is found as latency 3, point 8} -body {
    set result [ufrez::ffrate::evaluate [ramp 41 0.3] $prbs 16 4]
    list [dict get $result latency] [dict get $result point] [dict get $result errors]
} -result {3 8 0}

test align-none {no delay is latency 0 at the last point} -body {
    set result [ufrez::ffrate::evaluate [ramp 0 0.3] $prbs 16 4]
    list [dict get $result latency] [dict get $result point] [dict get $result errors]
} -result {0 15 0}

test align-beyond {a delay past the search leaves wrong bits, so the run fails} -body {
    set result [ufrez::ffrate::evaluate [ramp 96 0.3] $prbs 16 4]
    list [expr {[dict get $result errors] > 0}] [ufrez::ffrate::verdict $result 0.6]
} -result {1 fail}

# best sample point
test point-widest-eye {the wider eye wins first or last} -body {
    # point 0 and point 1 of two slots
    set narrow_first {0.15 0.25 -0.15 -0.25}
    set wide_first {0.25 0.15 -0.25 -0.15}
    list [dict get [ufrez::ffrate::evaluate $narrow_first {1 0} 2 0] point] \
        [dict get [ufrez::ffrate::evaluate $wide_first {1 0} 2 0] point]
} -result {1 0}

test point-errors-first {a clean point beats a wider eye with a wrong bit, first or last} -body {
    # bits 1 1 0: the offset point has eye 0.55 with one wrong bit
    set offset {0.5 -0.05 -0.6}
    set clean {0.1 0.1 -0.1}
    set interleave {{a b} {
        set samples {}
        foreach x $a y $b {
            lappend samples $x $y
        }
        return $samples
    }}
    list [dict get [ufrez::ffrate::evaluate [apply $interleave $offset $clean] {1 1 0} 2 0] point] \
        [dict get [ufrez::ffrate::evaluate [apply $interleave $clean $offset] {1 1 0} 2 0] point]
} -result {1 0}

test point-tie {of equal eyes the first point wins} -body {
    dict get [ufrez::ffrate::evaluate {0.2 0.2 -0.2 -0.2} {1 0} 2 0] point
} -result 0

# eye limit
test eye-limit {an eye of exactly 20 % of the swing passes, just under fails} -body {
    list [ufrez::ffrate::verdict {errors 0 eye 0.1} 0.5] [ufrez::ffrate::verdict {errors 0 eye 0.0999} 0.5]
} -result {pass fail}

test eye-bad-swing {a swing that is not a number fails, and one of zero is under the stated swing} -body {
    list [fails {ufrez::ffrate::verdict {errors 0 eye 0.1} 0} {*reference swing 0 V*under*}] \
        [fails {ufrez::ffrate::verdict {errors 0 eye 0.1} {}} {*'' is not a number*}]
} -result {failed failed}

# the cell's stated swing, 0.25 V single-ended, is 0.5 V of Q - Q_N
test swing-floor-figure {the held swing is the locked row swing_min, and the floor of Q - Q_N twice it} -body {
    set limits [ufrez::spice::read_text [file join $root signoff ufrez.limits.toml] limits]
    set row {}
    foreach block [regexp -all -inline {\[\[spec\]\][^\[]*} $limits] {
        if {[regexp -line {^name = "swing_min"$} $block]} {
            regexp -line {^min = (\S+)$} $block -> row
        }
    }
    list [expr {$row == $ufrez::ffrate::swing_min_v}] $ufrez::ffrate::swing_floor_v
} -result {1 0.5}

test eye-swing-floor {a reference swing just under 0.5 V fails the bench; at or just over it is judged} -body {
    list [fails {ufrez::ffrate::verdict {errors 0 eye 0.2} 0.4999} \
            "*reference swing 0.4999 V of Q - Q_N is under the cell's stated swing of 0.5 V (0.25 V single-ended)*"] \
        [ufrez::ffrate::verdict {errors 0 eye 0.2} 0.5] [ufrez::ffrate::verdict {errors 0 eye 0.2} 0.5001] \
        [ufrez::ffrate::verdict {errors 0 eye 0.0999} 0.5]
} -result {failed pass pass fail}

test eye-swing-floor-wrong-bits {a run with a wrong bit fails as before, whatever the swing} -body {
    list [ufrez::ffrate::verdict {errors 1 eye 0.2} 1.1e-6] [ufrez::ffrate::verdict {errors 3 eye -0.1} {}]
} -result {fail fail}

test eye-zero {with no wrong bit, an eye under 0.05 mV, which the report prints as 0.0000 V, fails the bench; at or over it is judged} -body {
    list [fails {ufrez::ffrate::verdict {errors 0 eye 0.0000499} 0.6} "*eye of 4.99e-05 V with no wrong bit is zero*"] \
        [fails {ufrez::ffrate::verdict {errors 0 eye 0.0} 0.6} "*eye of 0 V*zero*"] \
        [fails {ufrez::ffrate::verdict {errors 0 eye -0.1} 0.6} "*eye of -0.1 V*zero*"] \
        [ufrez::ffrate::verdict {errors 0 eye 0.00005} 0.6] [ufrez::ffrate::verdict {errors 0 eye 0.12} 0.6]
} -result {failed failed failed fail pass}

test eye-zero-wrong-bits {an eye of exactly zero with wrong bits, as a stuck output gives, is an ordinary fail} -body {
    set stuck [ufrez::ffrate::evaluate {0.3 0.3 0.3 0.3} {1 0 1 0} 1 0]
    list [dict get $stuck errors] [dict get $stuck eye] [ufrez::ffrate::verdict $stuck 0.6]
} -result {2 0.0 fail}

test eye-guard-order {a dead run, under both guards, fails on its swing; a live swing with a zero eye fails on the eye} -body {
    # the dead latch case's phase 0 at 20 Gb/s: no wrong bit, eye 0.18 uV, swing 1.1 uV
    list [fails {ufrez::ffrate::verdict {errors 0 eye 1.8e-7} 1.14e-6} "*reference swing 1.14e-06 V*under*"] \
        [fails {ufrez::ffrate::verdict {errors 0 eye 1.8e-7} 0.6} "*eye of 1.8e-07 V*zero*"]
} -result {failed failed}

test eye-lowest-rate-swing {later rates are judged on the swing at 20 Gb/s, not their own} -body {
    # 20 % of 0.6 V is 0.12 V; 0.0594 V of amplitude gives an eye of 0.1188 V
    set plan [plan_all pass 50]
    dict set plan 40 pass:0.0594
    set scan [scan_plan $plan]
    list [dict get $scan rate] [format %.3f [dict get $scan swing]]
} -result {{30 Gb/s} 0.600}

test eye-lowest-rate-just-over {an eye just over 20 % of the swing at 20 Gb/s passes} -body {
    set plan [plan_all pass 50]
    dict set plan 40 pass:0.0606
    dict get [scan_plan $plan] rate
} -result {40 Gb/s}

# rate rule
test rule-hole {a pass list with a hole at 40 reports 30} -body {
    set verdicts {}
    foreach rate $ufrez::ffrate::rates {
        dict set verdicts $rate [expr {$rate == 40 ? "fail" : "pass"}]
    }
    ufrez::ffrate::rate_rule $verdicts
} -result {30 Gb/s}

test rule-all {passing everywhere reports at least 300} -body {
    set verdicts {}
    foreach rate $ufrez::ffrate::rates {
        dict set verdicts $rate pass
    }
    ufrez::ffrate::rate_rule $verdicts
} -result {at least 300 Gb/s}

test rule-lowest {failing at 20 reports below 20} -body {
    ufrez::ffrate::rate_rule {20 fail}
} -result {below 20 Gb/s}

test rule-undecided {a missing rate before any failure, an error verdict or an off-grid rate fails} -body {
    list [fails {ufrez::ffrate::rate_rule {20 pass 30 pass}} {*no verdict at 40*}] \
        [fails {ufrez::ffrate::rate_rule {20 pass 30 error}} {*neither pass nor fail*}] \
        [fails {ufrez::ffrate::rate_rule {20 pass 25 fail}} {*not on the grid*}]
} -result {failed failed failed}

# scan
test scan-hole {the scan stops at a hole at 40 and reports 30} -body {
    set plan [plan_all pass]
    dict set plan 40 fail
    set scan [scan_plan $plan 1]
    list [dict get $scan rate] [dict get $scan runs] [lindex $::calls end]
} -result {{30 Gb/s} 10 {40 7}}

test scan-all {passing everywhere reports at least 300 Gb/s} -body {
    set scan [scan_plan [plan_all pass]]
    list [dict get $scan rate] [dict get $scan runs]
} -result {{at least 300 Gb/s} 29}

test scan-lowest {failing at 20 reports below 20 Gb/s with no swing} -body {
    set scan [scan_plan [plan_all fail] 2]
    list [dict get $scan rate] [dict get $scan runs] [dict get $scan swing]
} -result {{below 20 Gb/s} 8 {}}

test scan-first-phase {the first passing phase wins whichever has the wider eye} -body {
    set plans {}
    foreach {early late} {0.26 0.3 0.3 0.26} {
        set plan [plan_all pass 30]
        dict set plan 20 [list fail fail pass:$early fail fail pass:$late fail fail]
        set scan [scan_plan $plan 8]
        set detail [lindex [dict get $scan details] 0]
        lappend plans [dict get $detail passed phase] [llength [dict get $detail tried]]
    }
    set plans
} -result {2 8 2 8}

test scan-phase-batches {phases run in batches of the core count and stop after the batch that passes} -body {
    set plan [plan_all pass 40]
    dict set plan 20 {fail fail fail pass:0.26 pass fail}
    set scan [scan_plan $plan 2]
    set detail [lindex [dict get $scan details] 0]
    list [lrange $::calls 0 2] [dict get $detail passed phase] [format %.3f [dict get $scan swing]]
} -result {{{20 {0 1}} {20 {2 3}} {30 {0 1}}} 3 0.520}

test scan-swing-floor {a passing run at 20 Gb/s with a swing just under 0.5 V fails the bench; at 0.5 V it is the reference} -body {
    set under [plan_all pass 40]
    dict set under 20 pass:0.2499
    set status [catch {scan_plan $under 2} message]
    set at [plan_all pass 40]
    dict set at 20 pass:0.25
    set scan [scan_plan $at 2]
    list $status $message [dict get $scan rate] [format %.4f [dict get $scan swing]]
} -result {1 {20 Gb/s, phase 0: reference swing 0.4998 V of Q - Q_N is under the cell's stated swing of 0.5 V (0.25 V single-ended)} {30 Gb/s} 0.5000}

test scan-swing-floor-batch {a run under the floor fails the bench before or after the passing run of its batch, not once the rate has passed} -body {
    set found {}
    foreach {outcomes cores} {{pass pass:0.2} 2 {pass:0.2 pass} 2 {pass pass:0.2} 1} {
        set phase "wrong error"
        set plan [plan_all pass 40]
        dict set plan 20 $outcomes
        if {[catch {scan_plan $plan $cores} message]} {
            regexp {^20 Gb/s, phase (\d): reference swing 0.4 V of Q - Q_N is under} $message -> phase
            lappend found $phase
        } else {
            lappend found [dict get $message rate]
        }
    }
    set found
} -result {1 0 {30 Gb/s}}

# the ramp spans twice its amplitude
test scan-dead-wrong-bits {at 20 Gb/s a run with wrong bits whose output spans under 0.5 V fails the bench, just over it is a fail} -body {
    set status [catch {scan_plan [plan_all fail:0.2499] 2} message]
    set over [scan_plan [plan_all fail:0.2501] 2]
    list $status $message [dict get $over rate]
} -result {1 {20 Gb/s, phase 0: Q - Q_N spans only 0.4998 V, under the cell's stated swing of 0.5 V} {below 20 Gb/s}}

test scan-dead-later-rate {a run that spans under 0.5 V at a later rate is an ordinary fail} -body {
    set plan [plan_all pass 40]
    dict set plan 30 fail:0.000001
    dict get [scan_plan $plan 2] rate
} -result {20 Gb/s}

test scan-eye-zero {a run with no wrong bit and an eye of zero at a later rate fails the bench; an eye just over zero fails the rate} -body {
    # the ramp's eye is twice its amplitude: 4e-05 V, then 6e-05 V
    set zero [plan_all pass 50]
    dict set zero 40 pass:0.00002
    set status [catch {scan_plan $zero} message]
    set over [plan_all pass 50]
    dict set over 40 pass:0.00003
    list $status $message [dict get [scan_plan $over] rate]
} -result {1 {40 Gb/s, phase 0: eye of 4e-05 V with no wrong bit is zero (under 5e-05 V)} {30 Gb/s}}

test scan-cores {a core count below 1 fails} -body {
    fails {scan_plan [plan_all pass] 0} {*core count*}
} -result failed

foreach {name file what pattern} {
    truncated truncated.out {an output cut short} {*cut short*}
    missing missing.out {an output without ffrate_end} {*no value for ffrate_end*}
    unparsed unparsed.out {an unparsed sample} {*'0.12S'*}
    step-cap step_cap.out {a transient stopped short} {*transient ends at 2.890240e-10 s, before*}
} {
    test scan-error-$name "$what at 40 Gb/s fails the bench, not the rate" -body {
        set plan [plan_all pass]
        dict set plan 40 [list case:$file]
        set status [catch {scan_plan $plan} message]
        list $status [string match "40 Gb/s, phase 0: $pattern" $message] [lindex $::calls end]
    } -result {1 1 {40 0}}
}

test scan-error-late-phase {an error in a phase after the passing one in its batch still fails the bench} -body {
    set plan [plan_all pass]
    dict set plan 40 {pass case:truncated.out}
    list [catch {scan_plan $plan 2} message] [string match "40 Gb/s, phase 1: *cut short*" $message]
} -result {1 1}

test scan-crash {a run that crashes fails the bench} -body {
    set plan [plan_all pass]
    dict set plan 60 crash
    fails {scan_plan $plan} {*exited with status 1*}
} -result failed

# reading a run
test read-good {a complete output gives its samples} -body {
    ufrez::ffrate::read_run [case_text good.out] $small_timing
} -result {0.25 -0.25 0.125 -0.125}

foreach {name file what pattern} {
    truncated truncated.out {an output cut short} {*cut short*}
    missing missing.out {an output without ffrate_end} {*no value for ffrate_end*}
    unparsed unparsed.out {an unparsed sample} {*ffrate_sample '6' v is not a number*}
    step-cap step_cap.out {a transient stopped short} {*transient ends at 2.890240e-10 s, before 1e-9 s*}
} {
    test read-$name "$what fails" -body {
        fails {ufrez::ffrate::read_run [case_text $file] $small_timing} $pattern
    } -result failed
}

test read-missing-sample {an output that lacks one sample fails and names it} -body {
    set text [string map {"ffrate_sample 6 v 0.125\n" ""} [case_text good.out]]
    fails {ufrez::ffrate::read_run $text $small_timing} {*no ffrate_sample 6*}
} -result failed

test read-sample-no-value {a sample line without its value fails} -body {
    set text [string map {"ffrate_sample 6 v 0.125" "ffrate_sample 6 v"} [case_text good.out]]
    fails {ufrez::ffrate::read_run $text $small_timing} {*unreadable ffrate_sample*}
} -result failed

test read-stray-sample {a sample outside the range fails} -body {
    set text [string map {"ffrate_sample 7 " "ffrate_sample 9 "} [case_text good.out]]
    fails {ufrez::ffrate::read_run $text $small_timing} {*index '9' is outside 4 to 7*}
} -result failed

test read-short-transient {a transient that ends before its stop time fails} -body {
    set text [string map {1.000000e-06 9.990000e-10} [case_text good.out]]
    fails {ufrez::ffrate::read_run $text $small_timing} {*ends at 9.990000e-10 s*}
} -result failed

test read-stop-note {output that holds ngspice's note of a stop by step count fails and says so} -body {
    set text [string map {"No. of Data" "1 : condition met: stop  after 300\nNo. of Data"} [case_text good.out]]
    fails {ufrez::ffrate::read_run $text $small_timing} {*step-count limit of 300 points*}
} -result failed

test read-error-line {an ngspice error line fails} -body {
    set text [string map {"No. of Data" "Error: no such vector v(q)\nNo. of Data"} [case_text good.out]]
    fails {ufrez::ffrate::read_run $text $small_timing} {*ngspice error*}
} -result failed

# decks
proc cards_of {text} {
    ufrez::spice::cards $text
}

test deck-followers {every L2 pin of the three latches is a follower's emitter and no source drives one} -body {
    set netlist [file join $cases reordered.spice]
    set cells [ufrez::ffrate::cells $netlist]
    set text [ufrez::ffrate::deck tt $netlist $cells 20 3]
    set emitters {}
    set sourced {}
    foreach card [cards_of $text] {
        set name [string tolower [lindex $card 0]]
        if {[string match x* $name] && [lindex $card 5] eq "npn13G2"} {
            lappend emitters [lindex $card 3]
        }
        if {[string match v* $name]} {
            lappend sourced {*}[lrange $card 1 2]
        }
    }
    set outcomes {}
    foreach card [cards_of $text] {
        if {[string equal -nocase [lindex $card end] cml_latch]} {
            # the stand-in's port order: VEE VCC VB Q_N Q CK_N CK D_N D
            foreach node [lrange $card 6 7] {
                lappend outcomes [expr {$node in $emitters && $node ni $sourced}]
            }
        }
    }
    set outcomes
} -result {1 1 1 1 1 1}

test deck-port-order {instances follow the netlist's own port order} -body {
    set netlist [file join $cases reordered.spice]
    set text [ufrez::ffrate::deck tt $netlist [ufrez::ffrate::cells $netlist] 20 0]
    lsearch -all -inline -regexp [split $text \n] {^x(master|slave|bias) }
} -result {{xbias 0 vb vcc cml_bias} {xmaster 0 vcc vb mn m ck ckn dn d CML_LATCH} {xslave 0 vcc vb qn q ckn ck mn m CML_LATCH}}

test deck-corners {each corner has its own models, temperature and supply} -body {
    set netlist [file join $cases reordered.spice]
    set cells [ufrez::ffrate::cells $netlist]
    set found {}
    foreach corner {tt ss} {
        set lines [split [ufrez::ffrate::deck $corner $netlist $cells 20 0] \n]
        set libraries {}
        foreach line [lsearch -all -inline $lines {.lib *}] {
            lappend libraries [lindex $line end]
        }
        lappend found $libraries [lsearch -inline $lines {.temp *}] [lsearch -inline $lines {vcc *}]
    }
    set found
} -result {{mos_tt mos_tt res_typ cap_typ hbt_typ dio_tt} {.temp 25} {vcc vcc 0 3.3} {mos_ss mos_ss res_wcs cap_wcs hbt_wcs dio_ss} {.temp 125} {vcc vcc 0 3.135}}

test deck-run-bounds {one thread, a max step of UI/32 and a step cap by count} -body {
    set netlist [file join $cases reordered.spice]
    set lines [split [ufrez::ffrate::deck ss $netlist [ufrez::ffrate::cells $netlist] 100 0] \n]
    list [lsearch -inline $lines {set num_threads=*}] [lsearch -inline $lines {stop after *}] \
        [lsearch -inline $lines {tran *}]
} -result {{set num_threads=1} {stop after 37888} {tran 6.25e-13 1.48e-09 0 3.125e-13}}

test deck-clock-phase {the clock sine is at the data rate, L1 levels, leading by 45 degrees a phase} -body {
    set netlist [file join $cases reordered.spice]
    set lines [split [ufrez::ffrate::deck ss $netlist [ufrez::ffrate::cells $netlist] 50 3] \n]
    lsearch -all -inline $lines {vclock*}
} -result {{vclock clock 0 SIN(2.985 0.15 5e+10 0 0 135)} {vclockn clockn 0 SIN(2.985 -0.15 5e+10 0 0 135)}}

test deck-data {the data starts with its first lead bit and switches at the bit edges with 20 % edges} -body {
    set pairs [ufrez::ffrate::pwl {0 1 1 0} 1e-11 3.3 3.0 0.2]
} -result {{0 3.0} {9e-12 3.0} {1.1e-11 3.3} {2.9e-11 3.3} {3.1e-11 3.0}}

test deck-bad-inputs {an unknown corner, a phase off the sweep or a rate off the grid fails} -body {
    set netlist [file join $cases reordered.spice]
    set cells [ufrez::ffrate::cells $netlist]
    list [fails {ufrez::ffrate::deck nokit $netlist $cells 20 0} {*unknown corner 'nokit'*}] \
        [fails {ufrez::ffrate::deck tt $netlist $cells 20 8} {*phase '8'*}] \
        [fails {ufrez::ffrate::deck tt $netlist $cells 25 0} {*not on the grid*}]
} -result {failed failed failed}

test netlist-missing-cell {a netlist without cml_bias fails} -body {
    fails {ufrez::ffrate::cells [file join $cases nobias.spice]} {*no .subckt cml_bias*}
} -result failed

test netlist-wrong-ports {a cml_latch without VB fails} -body {
    fails {ufrez::ffrate::cells [file join $cases wrongports.spice]} {*cml_latch*not D D_N CK CK_N Q Q_N VB VCC VEE*}
} -result failed

test netlist-absent {a netlist file that is not there fails} -body {
    fails {ufrez::ffrate::cells [file join $cases nokit.spice]} {*cannot read netlist*}
} -result failed

# ngspice runs, each a few points
proc small_deck {name body} {
    ufrez::spice::write_deck [file join $::scratch $name] $name \
        "* $name\nv1 a 0 SIN(0 1 1G)\nr1 a b 1k\nc1 b 0 1p\n.control\nset num_threads=1\n$body\necho ufrez_deck_done\n.endc\n.end\n"
}

test run-step-cap {a run stopped by its step cap is an error that says so} -body {
    set deck [small_deck capped "stop after 50\ntran 1p 10n 0 10p\nlet last = time\[length(time) - 1\]\nprint last"]
    fails {ufrez::ffrate::run_decks [list $deck] 1} {*ran past its step-count limit of 50 points*}
} -result failed

test run-parallel {decks run two at a time and their outputs come back in order} -body {
    set decks {}
    foreach value {1 2 3} {
        lappend decks [small_deck value$value "tran 10p 1n\nlet value = $value\nprint value"]
    }
    set values {}
    foreach output [ufrez::ffrate::run_decks $decks 2] {
        lappend values [dict get [ufrez::spice::read_values $output value] value]
    }
    set values
} -result {1.000000e+00 2.000000e+00 3.000000e+00}

test run-parallel-failure {one failing deck fails the batch and is named} -body {
    set good [small_deck good "tran 10p 1n\nlet value = 1\nprint value"]
    set bad [small_deck bad "tran 10p 1n\nprint v(nowhere)"]
    fails {ufrez::ffrate::run_decks [list $good $bad] 2} {*nowhere*}
} -result failed

# the script
test script-failure-no-report {a bench that fails exits 1 and leaves no report, not even an old one} -body {
    set report [file join $scratch old.txt]
    set handle [open $report w]
    puts $handle "max_rate: 300 Gb/s"
    close $handle
    set status [catch {exec tclsh [file join $root tcl ufrez ffrate.tcl] nokit \
        [file join $cases reordered.spice] $report 2>@1} message]
    list $status [string match "*unknown corner 'nokit'*" $message] [file exists $report]
} -result {1 1 0}

test script-dead-latch {the cml_latch schematic without XQTAIL fails on its swing in the first batch at 20 Gb/s and leaves no report} -body {
    set report [file join $scratch dead.txt]
    set handle [open $report w]
    puts $handle "max_rate: 20 Gb/s"
    close $handle
    set status [catch {exec tclsh [file join $root tcl ufrez ffrate.tcl] tt \
        [file join $cases dead_latch.spice] $report 2 2>@1} message]
    list $status [string match "ffrate: 20 Gb/s, phase 0: reference swing * V of Q - Q_N is under the cell's stated swing of 0.5 V*" $message] \
        [file exists $report] [lsort [glob -nocomplain -tails -directory [file join $scratch dead_runs] *]]
} -result {1 1 0 {20g_phase0 20g_phase1}}

test script-usage {a wrong argument count or core count fails} -body {
    list [catch {exec tclsh [file join $root tcl ufrez ffrate.tcl] tt 2>@1} message] \
        [string match *usage* $message] \
        [catch {exec tclsh [file join $root tcl ufrez ffrate.tcl] tt a b two 2>@1} message] \
        [string match "*CORES 'two'*" $message]
} -result {1 1 1 1}

file delete -force $scratch
cleanupTests
