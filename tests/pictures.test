# The committed layout pictures and the guards of klayout/picture.py

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] ufrez-pictures-test-[pid]]
file mkdir $scratch
set lyp [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
set pictures [lsort [glob -nocomplain -directory [file join $root doc pictures] *.png]]

# size, width, height and text chunks of a PNG; an error for anything else
proc png_info {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    if {[string range $data 0 7] ne "\x89PNG\r\n\x1a\n"} {
        error "$path has no PNG signature"
    }
    set info [dict create size [string length $data] texts {}]
    set offset 8
    set types {}
    while {$offset + 12 <= [string length $data]} {
        binary scan $data @${offset}Iua4 length type
        set body [string range $data $offset+8 [expr {$offset + 7 + $length}]]
        binary scan $data @[expr {$offset + 8 + $length}]Iu crc
        if {[string length $body] != $length || ![info exists crc] || $crc != [zlib crc32 $type$body]} {
            error "$path is garbled at byte $offset"
        }
        unset crc
        lappend types $type
        switch -- $type {
            IHDR {
                binary scan $body IuIu width height
                dict set info width $width
                dict set info height $height
            }
            tEXt {
                set split [string first \0 $body]
                dict set info texts [string range $body 0 $split-1] [string range $body $split+1 end]
            }
        }
        incr offset [expr {12 + $length}]
    }
    if {[lindex $types 0] ne "IHDR" || [lindex $types end] ne "IEND" || $offset != [string length $data]} {
        error "$path is not a whole PNG"
    }
    return $info
}

# the commit a picture names, from its Description "CELL at commit ..."
proc picture_commit {path} {
    set description [dict get [dict get [png_info $path] texts] Description]
    if {![regexp {^(\S+) at (commit [0-9a-f]{7,}( with uncommitted changes)?)$} $description -> cell commit]
            || $cell ne [file rootname [file tail $path]]} {
        error "$path names no commit: '$description'"
    }
    return $commit
}

# first lines after each place that shows the picture, from the datasheets and doc/block.md
proc captions {name} {
    set found {}
    foreach path [concat [glob -nocomplain -directory [file join $::root doc cells] *.md] \
            [glob -nocomplain [file join $::root doc block.md]]] {
        set handle [open $path]
        set lines [split [read $handle] \n]
        close $handle
        foreach index [lsearch -all $lines "*(*pictures/$name.png)*"] {
            set caption ""
            foreach line [lrange $lines $index+1 end] {
                if {[string trim $line] ne ""} {
                    set caption $line
                    break
                }
            }
            lappend found $caption
        }
    }
    return $found
}

# klayout -zz on picture.py; gives exit status and stderr
proc picture {args} {
    set errors [file join $::scratch stderr.txt]
    set command [list env -u KLAYOUT_PATH TMPDIR=$::scratch klayout -zz]
    foreach {name value} $args {
        lappend command -rd $name=$value
    }
    lappend command -r [file join $::root klayout picture.py]
    set status [catch {exec {*}$command < /dev/null 2> $errors} output]
    set handle [open $errors]
    set stderr [read $handle]
    close $handle
    return [list $status $stderr]
}

# Every test layout is written by one KLayout run, to save its start-up
# time: NAME {layer datatype x1 y1 x2 y2 ...} in um, one cell a file.
proc layout_files {layouts} {
    set script [file join $::scratch layouts.py]
    set handle [open $script w]
    puts $handle "import pya"
    dict for {name boxes} $layouts {
        puts $handle "layout = pya.Layout()\ncell = layout.create_cell(\"$name\")"
        foreach box $boxes {
            lassign $box layer datatype left bottom right top
            puts $handle "cell.shapes(layout.layer($layer, $datatype)).insert(pya.DBox($left, $bottom, $right, $top))"
        }
        puts $handle "layout.write(\"[file join $::scratch $name.gds]\")"
    }
    close $handle
    exec klayout -zz -r $script < /dev/null
}

# pixels of a PNG that are not the black background, left and right of x
proc lit_pixels {png middle} {
    set script [file join $::scratch lit.py]
    set handle [open $script w]
    puts $handle "import pya\nimage = pya.PixelBuffer.read_png(\"$png\")\ncounts = \[0, 0\]"
    puts $handle "for x in range(image.width()):\n    for y in range(image.height()):"
    puts $handle "        if image.pixel(x, y) & 0xffffff:\n            counts\[x >= $middle\] += 1"
    puts $handle "print(*counts)"
    close $handle
    exec klayout -zz -r $script < /dev/null
}

# PolyRes.boundary (128/4) is hidden in the kit's file, 250/77 is not in it
layout_files {
    nokit_cell {{8 0 0 0 20 10}}
    nokit_other {{8 0 0 0 20 10}}
    nokit_tall {{8 0 0 0 10 20}}
    nokit_hidden {{128 4 0 0 10 10} {250 77 10 0 20 10}}
    nokit_busy {{8 0 0 0 20 10} {10 0 2 2 18 8} {30 0 4 1 6 9}}
}
set cell_gds [file join $scratch nokit_cell.gds]

set common [list lyp $lyp source "commit 1234abc"]

test committed-present {doc/pictures holds the pictures} -body {
    expr {[llength $pictures] > 0}
} -result 1

test committed-size {every committed picture is a whole PNG under 200 kB (200000 bytes)} -body {
    set wrong {}
    foreach path $pictures {
        if {[catch {png_info $path} info]} {
            lappend wrong $info
        } elseif {[dict get $info size] >= 200000} {
            lappend wrong "[file tail $path] has [dict get $info size] bytes"
        }
    }
    set wrong
} -result {}

test committed-shown {every committed picture is shown in a document whose caption names its commit} -body {
    set wrong {}
    foreach path $pictures {
        set name [file rootname [file tail $path]]
        if {[catch {picture_commit $path} commit]} {
            lappend wrong $commit
            continue
        }
        set captions [captions $name]
        if {$captions eq ""} {
            lappend wrong "$name is shown by no datasheet and not by doc/block.md"
        }
        foreach caption $captions {
            if {![regexp "\\m$commit\\M" $caption] || [regexp uncommitted $caption] != [regexp uncommitted $commit]} {
                lappend wrong "$name: caption '$caption' does not name $commit"
            }
        }
    }
    set wrong
} -result {}

# The source line that make would give a picture: the commit and any note
proc picture_source {folder goal} {
    set status [catch {exec make --always-make --no-print-directory -n -C $folder $goal < /dev/null 2>@1} output]
    if {$status} {
        return "make failed: $output"
    }
    if {![regexp {source="([^"]*)"} $output -> source]} {
        return "no source in: $output"
    }
    return $source
}

proc git_in {folder args} {
    exec git -C $folder -c user.name=test -c user.email=test@nokit.invalid {*}$args
}

test committed-current {every committed picture names the last commit that changed what draws it} -body {
    set wrong {}
    foreach path $pictures {
        set name [file rootname [file tail $path]]
        set source [picture_source $::root doc/pictures/$name.png]
        regsub { with uncommitted changes$} $source {} source
        if {[catch {picture_commit $path} commit] || $commit ne $source} {
            lappend wrong "$name: '$commit', where make names '$source'"
        }
    }
    set wrong
} -result {}

proc append_line {file text} {
    set handle [open $file a]
    puts $handle $text
    close $handle
}

# a clone of the project with the work tree's Makefile
proc clone_of {name} {
    set clone [file join $::scratch $name]
    exec git clone --quiet $::root $clone
    file copy -force [file join $::root Makefile] $clone
    return $clone
}

# A clone in which one commit changes cml_latch's layout and a later one
# only the README
test source-last-change {a picture names the last commit that changed its layout, not the newest} -body {
    set clone [clone_of committed]
    append_line [file join $clone cells cml_latch cml_latch.tcl] "# test change"
    git_in $clone commit --quiet -m "layout change" -- cells/cml_latch/cml_latch.tcl
    set changed [git_in $clone log -1 --format=%h]
    append_line [file join $clone README.md] "test change"
    git_in $clone commit --quiet -m "text change" -- README.md
    set newest [git_in $clone log -1 --format=%h]
    set latch [picture_source $clone doc/pictures/cml_latch.png]
    set bias [picture_source $clone doc/pictures/cml_bias.png]
    list [expr {$latch eq "commit $changed"}] [expr {$bias ni [list "commit $changed" "commit $newest"]}] \
        [string match "commit *" $bias]
} -result {1 1 1}

test source-uncommitted {an uncommitted change to a filler's layout source is named} -body {
    set clone [clone_of uncommitted]
    set before [picture_source $clone doc/pictures/cml_fill_8.png]
    append_line [file join $clone cells cml_fill cml_fill.tcl] "# test change"
    expr {[picture_source $clone doc/pictures/cml_fill_8.png] eq "$before with uncommitted changes"}
} -result 1

test source-no-git {outside a git checkout a picture has no commit to name, and make stops} -body {
    set copy [file join $scratch nogit]
    file mkdir $copy
    foreach item {Makefile cells tcl klayout} {
        file copy [file join $::root $item] $copy
    }
    string match "*no git commit changed*" [picture_source $copy doc/pictures/cml_latch.png]
} -result 1

test png-garbled {a PNG with a damaged chunk is refused} -body {
    set handle [open [lindex $pictures 0] rb]
    set data [read $handle]
    close $handle
    set damaged [file join $scratch damaged.png]
    set handle [open $damaged wb]
    puts -nonewline $handle [string replace $data 40 40 [expr {[string index $data 40] eq "A" ? "B" : "A"}]]
    close $handle
    list [catch {png_info $damaged} message] [string match "*garbled*" $message]
} -result {1 1}

test png-not-png {a file without the PNG signature is refused} -body {
    set fake [file join $scratch fake.png]
    set handle [open $fake w]
    puts $handle "nokit"
    close $handle
    list [catch {png_info $fake} message] [string match "*no PNG signature*" $message]
} -result {1 1}

test picture-missing-gds {a missing GDS fails and writes nothing} -body {
    set png [file join $scratch missing.png]
    lassign [picture gds [file join $scratch nokit.gds] png $png width 200 {*}$common] status stderr
    list $status [string match "*picture.py: no GDS *nokit.gds*" $stderr] [file exists $png]
} -result {1 1 0}

test picture-garbled-gds {a GDS that cannot be read fails} -body {
    set gds [file join $scratch garbled.gds]
    set handle [open $gds w]
    puts $handle "nokit"
    close $handle
    lassign [picture gds $gds png [file join $scratch garbled.png] width 200 {*}$common] status stderr
    list $status [string match "*picture.py: cannot read*" $stderr]
} -result {1 1}

test picture-missing-cell {a GDS without the named top cell fails} -body {
    lassign [picture gds [file join $scratch nokit_other.gds] cell nokit_cell png [file join $scratch other.png] width 200 {*}$common] status stderr
    list $status [string match "*picture.py: *holds no top cell nokit_cell*" $stderr]
} -result {1 1}

test picture-missing-lyp {missing layer properties fail} -body {
    lassign [picture gds $cell_gds png [file join $scratch nolyp.png] width 200 lyp [file join $scratch nokit.lyp] \
        source "commit 1234abc"] status stderr
    list $status [string match "*picture.py: no layer properties*nokit.lyp*" $stderr]
} -result {1 1}

test picture-no-source {a picture without a commit fails} -body {
    lassign [picture gds $cell_gds png [file join $scratch nosource.png] width 200 lyp $lyp source " "] status stderr
    list $status [string match "*picture.py: no source given*" $stderr]
} -result {1 1}

test picture-width-floor {a width just under 16 pixels fails, 16 passes} -body {
    lassign [picture gds $cell_gds png [file join $scratch narrow.png] width 15 {*}$common] under
    lassign [picture gds $cell_gds png [file join $scratch narrow.png] width 16 {*}$common] floor
    list $under $floor
} -result {1 0}

test picture-wide {a wide cell takes the width, and the picture names its cell and commit} -body {
    set png [file join $scratch wide.png]
    lassign [picture gds $cell_gds png $png width 200 height 800 {*}$common] status
    set info [png_info $png]
    list $status [dict get $info width] [dict get $info height] [dict get [dict get $info texts] Description]
} -result {0 200 102 {nokit_cell at commit 1234abc}}

test picture-tall {a tall cell takes the height} -body {
    set png [file join $scratch tall.png]
    lassign [picture gds [file join $scratch nokit_tall.gds] png $png width 800 height 200 {*}$common] status
    set info [png_info $png]
    list $status [dict get $info width] [dict get $info height]
} -result {0 102 200}

test picture-hidden-layers {layers the kit hides or does not list are drawn} -body {
    set png [file join $scratch hidden.png]
    lassign [picture gds [file join $scratch nokit_hidden.gds] png $png width 200 {*}$common] status
    lassign [lit_pixels $png 100] hidden unlisted
    list $status [expr {$hidden > 1000}] [expr {$unlisted > 1000}]
} -result {0 1 1}

test picture-limit {a picture of exactly the limit fails, one byte under passes} -body {
    set gds [file join $scratch nokit_busy.gds]
    set png [file join $scratch limit.png]
    picture gds $gds png $png width 400 {*}$common
    set size [file size $png]
    file delete $png
    lassign [picture gds $gds png $png width 400 limit $size {*}$common] at stderr
    set written [file exists $png]
    lassign [picture gds $gds png $png width 400 limit [expr {$size + 1}] {*}$common] over
    list $at [string match "*picture.py: *would be $size bytes, not under $size*" $stderr] $written $over [file size $png]
} -match glob -result {1 1 0 0 *}

file delete -force $scratch
cleanupTests
