namespace import ::tcltest::*
source [file join $root tests cases files.tcl]

# a schematic and those of the cells that it places, each once
proc schematic_files {path {files {}}} {
    lappend files [file normalize $path]
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set words [lsearch -all -inline -not [regexp -all -inline {\S+} $line] *=*]
        set cell [lindex $words end]
        if {[string match -nocase x* $line] && [string match hamor_* $cell]} {
            set placed [file join [file dirname $path] $cell.spice]
            if {[file normalize $placed] ni $files} {
                set files [schematic_files $placed $files]
            }
        }
    }
    return $files
}

# an operating point of one hand-written cell schematic at tt, every port to ground through
# 1 kohm; returns the cell's name and an empty reason, or the lines that fail it
proc schematic_op {path} {
    global root
    set channel [open $path]
    set text [read $channel]
    close $channel
    set cell [file rootname [file tail $path]]
    if {![regexp -line "^\\.subckt $cell\\s+(\\S.*)$" $text - ports]} {
        error "$path holds no .subckt $cell with ports"
    }

    set folder [files::ngspice_folder [file join $root build test_build schematics $cell]]

    set deck [list "$cell operating point" \
        ".lib cornerMOSlv.lib mos_tt" \
        ".lib cornerMOShv.lib mos_tt" \
        ".lib cornerRES.lib res_typ" \
        ".lib cornerCAP.lib cap_typ" \
        ".include [file join $root models inductor3.lib]"]
    foreach file [schematic_files $path] {
        lappend deck ".include $file"
    }
    lappend deck "xcell $ports $cell"
    foreach port $ports {
        lappend deck "r_$port $port 0 1k"
    }
    lappend deck .control op "print v([lindex $ports 0])" "echo op done" .endc .end
    files::write_text [file join $folder deck.sp] [join $deck \n]\n

    set code [catch {exec sh -c "cd $folder && PDK=ihp-sg13g2 ngspice -b deck.sp 2>&1"} output]
    set pattern {error|bail out|fatal|singular|abort|not found|can't|cannot|unknown|too small}
    set lines [lmap line [split $output \n] {
        expr {[regexp -nocase $pattern $line] ? [string trim $line] : [continue]}
    }]
    if {[llength $lines] > 0} {
        return [list $cell [join $lines "; "]]
    }
    if {$code} {
        return [list $cell "ngspice exited with an error: [lindex [split [string trim $output] \n] end]"]
    }
    if {![regexp -line "^v\\([lindex $ports 0]\\) = " $output]
            || ![regexp -line {^op done$} $output]} {
        return [list $cell "no operating point in the output"]
    }
    return [list $cell {}]
}

proc schematic_failures {paths} {
    set failures {}
    foreach path $paths {
        lassign [schematic_op $path] cell reason
        if {$reason ne {}} {
            lappend failures $cell $reason
        }
    }
    return $failures
}

test schematics-load {every hand-written cell schematic gives an operating point in ngspice} -body {
    schematic_failures [lsort [glob -directory [file join $root cells] hamor_*.spice]]
} -result {}

test schematics-repeated-name {hamor_r8 with its dummies named as resistor D's segments fails} -setup {
    set folder [file join $root build test_build schematics_planted]
    file delete -force $folder
    file mkdir [file join $folder cells]
    file copy [file join $root cells hamor_r8.spice] [file join $folder cells]
    exec patch -s -d $folder -p1 < [file join $root tests cases repeated_name.patch]
} -body {
    lindex [schematic_op [file join $folder cells hamor_r8.spice]] 1
} -match regexp -result {device already exists, bail out}

test schematics-missing {a missing schematic fails} -body {
    schematic_op [file join $root build test_build no_such_cell.spice]
} -returnCodes error -match glob -result {couldn't open*}

test schematics-no-subckt {a schematic without its cell's subcircuit fails} -setup {
    set folder [file join $root build test_build schematics_garbled]
    file delete -force $folder
    file mkdir $folder
    files::write_text [file join $folder hamor_rtail.spice] ".subckt hamor_other a b\nr1 a b 1k\n.ends\n"
} -body {
    schematic_op [file join $folder hamor_rtail.spice]
} -returnCodes error -match glob -result {*holds no .subckt hamor_rtail with ports}

test schematics-unknown-model {a device whose model no library defines fails} -setup {
    set folder [file join $root build test_build schematics_garbled]
    file delete -force $folder
    file mkdir $folder
    files::write_text [file join $folder hamor_rtail.spice] ".subckt hamor_rtail a b\nx1 a b 0 nokit_resistor w=1u l=1u\n.ends\n"
} -body {
    lindex [schematic_op [file join $folder hamor_rtail.spice]] 1
} -match regexp -result {unknown subckt: .*nokit_resistor}
