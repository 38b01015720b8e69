# ngspice runs and netlist reading for the benches

package require Tcl 8.6

namespace eval ufrez::spice {
    namespace export corner header write_deck run run_many check check_run read_values read_records read_netlist \
        npn_instances

    # every deck echoes this last, so a run cut short lacks it
    variable marker ufrez_deck_done
    variable timeout_seconds 900
    variable line_limit 200000
    variable runs
    variable run_count 0
    # no leading 0 before a digit, which expr would read as octal
    variable number_pattern {^[-+]?((0|[1-9][0-9]*)(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable largest_double 1.7976931348623157e308

    # corners as the specification gives them: model sections, supply, temperature
    variable corners {
        tt {mos mos_tt res res_typ cap cap_typ hbt hbt_typ dio dio_tt vdd 3.3 temp 25}
        ss {mos mos_ss res res_wcs cap cap_wcs hbt hbt_wcs dio dio_ss vdd 3.135 temp 125}
    }

    # print of a missing vector only warns, with the last phrase
    variable error_phrases {
        {simulation(s) aborted} {simulation interrupted} {could not find}
        {no such vector} {failed} {is not available or has zero length}
    }
}

proc ufrez::spice::is_number {text} {
    variable number_pattern
    variable largest_double
    if {![regexp $number_pattern $text]} {
        return 0
    }

    # Tcl reads an overflow such as 1e999 as Inf
    scan $text %g value
    return [expr {abs($value) <= $largest_double}]
}

proc ufrez::spice::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner '$name', not one of [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $name]
}

# Model lines of a corner, as signoff's own header gives them
proc ufrez::spice::header {name} {
    set setting [corner $name]
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set lines [list "* $name, [dict get $setting temp] C, VCC [dict get $setting vdd] V"]
    foreach {file section} {
        cornerMOSlv.lib mos cornerMOShv.lib mos cornerRES.lib res
        cornerCAP.lib cap cornerHBT.lib hbt cornerDIO.lib dio
    } {
        set path [file join $models $file]
        if {![file readable $path]} {
            error "no kit model library $path"
        }
        lappend lines ".lib $path [dict get $setting $section]"
    }
    lappend lines ".include [file join $models sg13g2_bondpad.lib]" \
        ".temp [dict get $setting temp]" ".param vdd=[dict get $setting vdd]"
    return [join $lines \n]
}

proc ufrez::spice::write_deck {folder name text} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "ufrez::spice: PDK_ROOT is not set"
    }
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        error "ufrez::spice: no kit .spiceinit at $spiceinit"
    }
    file mkdir $folder
    file copy -force $spiceinit [file join $folder .spiceinit]
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle $text
    close $handle
    return $deck
}

# Runs ngspice -b on a deck in the deck's own folder and gives back its
# stdout, checked; stderr goes to its own file and is checked too. A run
# stops and fails after line_limit lines of output or after timeout
# seconds.
proc ufrez::spice::run {deck {timeout {}}} {
    set token [start $deck $timeout]
    vwait ::ufrez::spice::runs($token,state)
    return [finish $token]
}

# Runs every deck, at most `workers` at once (default: one a core), and
# gives back their outputs in the order of the decks. The first run that
# fails stops the others and fails the whole batch. peak keeps the most
# runs the last batch had going at once.
proc ufrez::spice::run_many {decks {workers {}} {timeout {}}} {
    variable runs
    if {$workers eq ""} {
        set workers [cores]
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        error "ufrez::spice: workers must be a whole number of at least 1, not '$workers'"
    }
    variable peak 0
    set waiting $decks
    set active {}
    set outputs [dict create]
    set index 0
    set failure ""
    while {[llength $waiting] || [llength $active]} {
        while {$failure eq "" && [llength $waiting] && [dict size $active] < $workers} {
            set waiting [lassign $waiting deck]
            if {[catch {start $deck $timeout} token]} {
                set failure $token
                break
            }
            dict set active $token $index
            incr index
            set peak [expr {max($peak, [dict size $active])}]
        }
        if {![dict size $active]} {
            break
        }
        vwait ::ufrez::spice::finished
        foreach token [dict keys $active] {
            if {$runs($token,state) eq "running"} {
                continue
            }
            set position [dict get $active $token]
            dict unset active $token
            if {[catch {finish $token} output]} {
                if {$failure eq ""} {
                    set failure $output
                }
            } else {
                dict set outputs $position $output
            }
        }
        if {$failure ne ""} {
            foreach token [dict keys $active] {
                stop $token
            }
            set active {}
            set waiting {}
        }
    }
    if {$failure ne ""} {
        error $failure
    }
    set result {}
    for {set position 0} {$position < [llength $decks]} {incr position} {
        lappend result [dict get $outputs $position]
    }
    return $result
}

# GNU nproc gives OMP_NUM_THREADS or OMP_THREAD_LIMIT where either is set,
# so a caller's one-thread setting would leave one worker. Both are dropped
# for the count, while the affinity mask from taskset still counts.
proc ufrez::spice::cores {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count]
            || ![string is integer -strict $count] || $count < 1} {
        error "ufrez::spice: cannot read the core count from nproc"
    }
    return $count
}

# Starts one run and gives back its token; the run's state leaves
# "running" when it ends, overflows or times out
proc ufrez::spice::start {deck {timeout {}}} {
    variable timeout_seconds
    variable line_limit
    variable runs
    variable run_count
    if {$timeout eq ""} {
        set timeout $timeout_seconds
    }
    if {![file readable $deck]} {
        error "ufrez::spice: no deck $deck"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ufrez::spice: ngspice is not on PATH"
    }
    set folder [file dirname [file normalize $deck]]
    set errors [file rootname [file normalize $deck]].err

    # A TMPDIR of the run's own, so parallel runs and other copies of the
    # project never share a temporary file
    set temporary [file join $folder tmp]
    file mkdir $temporary
    set command [list env -C $folder OMP_NUM_THREADS=1 PDK=ihp-sg13g2 TMPDIR=$temporary \
        ngspice -b [file tail $deck] </dev/null 2> $errors]
    set channel [open |$command r]
    fconfigure $channel -blocking 0 -buffering line -translation auto

    set token [incr run_count]
    set runs($token,lines) {}
    set runs($token,state) running
    set runs($token,deck) $deck
    set runs($token,timeout) $timeout
    set runs($token,channel) $channel
    fileevent $channel readable [list ufrez::spice::collect $token $channel $line_limit]
    set runs($token,timer) [after [expr {int($timeout * 1000)}] [list ufrez::spice::ended $token timeout]]
    return $token
}

proc ufrez::spice::ended {token state} {
    variable runs
    set runs($token,state) $state
    set ::ufrez::spice::finished $token
}

proc ufrez::spice::stop {token} {
    variable runs
    after cancel $runs($token,timer)
    set channel $runs($token,channel)
    fileevent $channel readable {}
    catch {exec kill -9 {*}[pid $channel]}
    catch {close $channel}
    array unset runs $token,*
}

# Closes an ended run, writes its log and gives back its checked stdout
proc ufrez::spice::finish {token} {
    variable line_limit
    variable runs
    set deck $runs($token,deck)
    set timeout $runs($token,timeout)
    set channel $runs($token,channel)
    set errors [file rootname [file normalize $deck]].err
    after cancel $runs($token,timer)
    fileevent $channel readable {}
    set state $runs($token,state)
    set output [join $runs($token,lines) \n]
    array unset runs $token,*

    if {$state ne "done"} {
        catch {exec kill -9 {*}[pid $channel]}
        catch {close $channel}
    } else {
        fconfigure $channel -blocking 1
        set status [catch {close $channel} message options]
    }
    set log [file rootname $deck].log
    set handle [open $log w]
    puts $handle $output
    close $handle
    set stderr ""
    if {[file readable $errors]} {
        set handle [open $errors]
        set stderr [read $handle]
        close $handle
    }

    switch -- $state {
        timeout {
            error "ufrez::spice: ngspice on $deck ran past $timeout s and was stopped"
        }
        overflow {
            error "ufrez::spice: ngspice on $deck wrote more than $line_limit lines and was stopped"
        }
    }
    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                set reason "exited with status [lindex $code 2]"
            }
            CHILDKILLED {
                set reason "was killed by [lindex $code 2]"
            }
            default {
                set reason $message
            }
        }
        if {[catch {check_run $output $stderr} detail]} {
            append reason ", $detail"
        }
        error "ufrez::spice: ngspice on $deck $reason (log $log)"
    }
    check_run $output $stderr $log $errors
    return $output
}

# Checks the stdout and stderr of one run apart, because joined they can
# interleave inside a line. ngspice 45 writes every note and warning on
# the way to an operating point to stderr, so that stream alone holds the
# order of the ways it tried. A log name given is added to the message.
proc ufrez::spice::check_run {output errors {output_log {}} {errors_log {}}} {
    foreach {text marked log} [list $errors 0 $errors_log $output 1 $output_log] {
        if {[catch {check $text $marked} message]} {
            if {$log ne ""} {
                append message " (log $log)"
            }
            error $message
        }
    }
}

proc ufrez::spice::collect {token channel line_limit} {
    variable runs
    while {[gets $channel line] >= 0} {
        lappend runs($token,lines) $line
        if {[llength $runs($token,lines)] > $line_limit} {
            ended $token overflow
            return
        }
    }
    if {[eof $channel]} {
        ended $token done
    }
}

# Fails on ngspice's error lines and, where marked is 1, on output without
# the closing marker
proc ufrez::spice::check {output {marked 1}} {
    variable marker
    variable error_phrases
    set closed 0
    set unreached ""
    foreach line [split $output \n] {
        set line [string trim $line]
        if {$line eq $marker} {
            set closed 1
            continue
        }
        if {[string match -nocase error* $line]} {
            error "ufrez::spice: ngspice error: $line"
        }

        # One failed way to the operating point is not a failed run: ngspice
        # goes on to the next, ending with the transient op, and only an op
        # that none of them reached is. A way that succeeds clears only the
        # failures printed before it.
        if {[regexp -nocase {^warning: .*stepping failed$} $line]} {
            set unreached $line
            continue
        }
        if {[regexp -nocase {^note: (.*stepping completed|transient op finished successfully)$} $line]} {
            set unreached ""
            continue
        }
        foreach phrase $error_phrases {
            if {[string first $phrase [string tolower $line]] >= 0} {
                error "ufrez::spice: ngspice reported '$phrase': $line"
            }
        }
    }
    if {$unreached ne ""} {
        error "ufrez::spice: ngspice reached no operating point after '$unreached'"
    }
    if {$marked && !$closed} {
        error "ufrez::spice: ngspice output ends before the closing marker $marker (cut short)"
    }
}

# Lines "name = number", as print and meas write them, each name once
proc ufrez::spice::read_values {output {wanted {}}} {
    set values [dict create]
    foreach line [split $output \n] {
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![is_number $value]} {
            error "ufrez::spice: value of $name is not a number: '$value'"
        }

        # a deck that prints a name in a loop must echo records instead
        if {[dict exists $values $name]} {
            error "ufrez::spice: value of $name appears twice in the ngspice output"
        }
        dict set values $name $value
    }
    foreach name $wanted {
        if {![dict exists $values $name]} {
            error "ufrez::spice: no value for $name in the ngspice output"
        }
    }
    return $values
}

# Echoed lines "TAG KEY... name number ?name number ...?" with a fixed
# count of key words, read into a dict from the keys (a list) to a dict
# of name and number
proc ufrez::spice::read_records {output tag {key_count 1}} {
    set records [dict create]
    foreach line [split $output \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne $tag} {
            continue
        }
        set key [lrange $words 1 $key_count]
        set pairs [lrange $words [expr {$key_count + 1}] end]
        if {[llength $key] != $key_count || ![llength $pairs] || [llength $pairs] % 2} {
            error "ufrez::spice: unreadable $tag line: '[string trim $line]'"
        }
        if {[dict exists $records $key]} {
            error "ufrez::spice: $tag line for '$key' appears twice"
        }
        set record [dict create]
        foreach {name value} $pairs {
            if {![is_number $value]} {
                error "ufrez::spice: $tag '$key' $name is not a number: '$value'"
            }
            if {[dict exists $record $name]} {
                error "ufrez::spice: $tag '$key' gives $name twice"
            }
            dict set record $name $value
        }
        dict set records $key $record
    }
    return $records
}

# Joins continuation lines, drops comments and gives back one list of
# words for each card; "a = b" becomes "a=b"
proc ufrez::spice::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {(^|\s)[$;].*$} $line {} line
        regsub -all {\s*=\s*} $line = line
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "ufrez::spice: continuation line with nothing to continue: '$line'"
            }
            lset cards end [concat [lindex $cards end] [regexp -all -inline {\S+} [string range $line 1 end]]]
            continue
        }
        lappend cards [regexp -all -inline {\S+} $line]
    }
    return $cards
}

# An X card split into its nodes, subcircuit and parameters
proc ufrez::spice::instance {card} {
    set words {}
    set parameters [dict create]
    set in_params 0
    foreach word [lrange $card 1 end] {
        if {[string equal -nocase $word params:]} {
            set in_params 1
        } elseif {[string first = $word] > 0} {
            set index [string first = $word]
            dict set parameters [string tolower [string range $word 0 $index-1]] \
                [string range $word $index+1 end]
        } elseif {$in_params} {
            error "ufrez::spice: unreadable parameter '$word' on [lindex $card 0]"
        } else {
            lappend words $word
        }
    }
    if {[llength $words] < 1} {
        error "ufrez::spice: instance [lindex $card 0] names no subcircuit"
    }
    return [dict create name [lindex $card 0] nodes [lrange $words 0 end-1] \
        subckt [lindex $words end] parameters $parameters]
}

# A whole text file, or an error naming what it was meant to be
proc ufrez::spice::read_text {file what} {
    if {![file isfile $file] || ![file readable $file]} {
        error "ufrez::spice: cannot read $what $file"
    }
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

# Every .subckt of a file: a dict from the name as written to its ports
# and its X instances
proc ufrez::spice::read_netlist {file} {
    set text [read_text $file netlist]

    set netlist [dict create]
    set current {}
    foreach card [cards $text] {
        set keyword [string tolower [lindex $card 0]]
        if {$keyword eq ".subckt"} {
            if {$current ne ""} {
                error "ufrez::spice: .subckt [lindex $card 1] inside $current in $file"
            }
            set current [lindex $card 1]
            set ports {}
            foreach word [lrange $card 2 end] {
                if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
                    break
                }
                lappend ports $word
            }
            dict set netlist $current [dict create ports $ports instances {}]
        } elseif {$keyword eq ".ends"} {
            if {$current eq ""} {
                error "ufrez::spice: .ends outside a .subckt in $file"
            }
            set current {}
        } elseif {$current ne "" && [string match x* $keyword]} {
            set instances [dict get $netlist $current instances]
            lappend instances [instance $card]
            dict set netlist $current instances $instances
        }
    }
    if {$current ne ""} {
        error "ufrez::spice: .subckt $current has no .ends in $file"
    }
    if {![dict size $netlist]} {
        error "ufrez::spice: no .subckt in netlist $file"
    }
    return $netlist
}

proc ufrez::spice::find_subckt {netlist name} {
    foreach cell [dict keys $netlist] {
        if {[string equal -nocase $cell $name]} {
            return $cell
        }
    }
    return {}
}

# The npn13G2 devices of a cell, through any subcircuits the same file
# defines. Names and nets are lower case and dotted below the cell, as
# ngspice names them; nets are those of the cell's own level where the
# device reaches one of its ports.
proc ufrez::spice::npn_instances {file cell} {
    set netlist [read_netlist $file]
    set name [find_subckt $netlist $cell]
    if {$name eq ""} {
        error "ufrez::spice: no .subckt $cell in netlist $file"
    }
    set ports [dict get $netlist $name ports]
    set nets [dict create]
    foreach port $ports {
        dict set nets [string tolower $port] [string tolower $port]
    }
    return [flatten $netlist $name {} $nets [list $name]]
}

proc ufrez::spice::flatten {netlist cell prefix nets path} {
    set devices {}
    foreach instance [dict get $netlist $cell instances] {
        set name [string tolower [dict get $instance name]]
        set subckt [dict get $instance subckt]
        set nodes {}
        foreach node [dict get $instance nodes] {
            set node [string tolower $node]
            if {[dict exists $nets $node]} {
                lappend nodes [dict get $nets $node]
            } elseif {$node in {0 gnd}} {
                lappend nodes 0
            } else {
                lappend nodes $prefix$node
            }
        }

        if {[string equal -nocase $subckt npn13G2]} {
            if {[llength $nodes] != 4} {
                error "ufrez::spice: npn13G2 $prefix$name in $cell has [llength $nodes] nodes, not 4 (c b e bn)"
            }
            set parameters [dict get $instance parameters]
            set nx 1
            if {[dict exists $parameters nx]} {
                set nx [dict get $parameters nx]
            }
            if {![string is integer -strict $nx] || $nx < 1} {
                error "ufrez::spice: npn13G2 $prefix$name in $cell has Nx '$nx', not a whole number"
            }
            if {[dict exists $parameters m] && [dict get $parameters m] ne "1"} {
                error "ufrez::spice: npn13G2 $prefix$name in $cell has m=[dict get $parameters m], which the probes do not handle"
            }
            lassign $nodes c b e bn
            lappend devices [dict create name $prefix$name c $c b $b e $e bn $bn nx $nx]
            continue
        }

        # a subcircuit of the same file is part of this cell
        set child [find_subckt $netlist $subckt]
        if {$child eq ""} {
            continue
        }
        if {$child in $path} {
            error "ufrez::spice: subcircuit $child instantiates itself"
        }
        set child_ports [dict get $netlist $child ports]
        if {[llength $child_ports] != [llength $nodes]} {
            error "ufrez::spice: $prefix$name in $cell has [llength $nodes] nodes for the [llength $child_ports] ports of $child"
        }
        set child_nets [dict create]
        foreach port $child_ports node $nodes {
            dict set child_nets [string tolower $port] $node
        }
        lappend devices {*}[flatten $netlist $child $prefix$name. $child_nets [concat $path $child]]
    }
    return $devices
}

package provide ufrez::spice 1.0
