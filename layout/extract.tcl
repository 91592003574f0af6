set cell $env(CELL)
set gds [file normalize $env(GDS)]
set out [file normalize $env(OUT)]

# SETUP
# Magic writes its .ext files into the working folder, so each cell gets its own.
set work [file join [file dirname $out] $cell.ext]
file mkdir $work
cd $work
crashbackups stop
drc off

# READ
gds read $gds
load $cell
select top cell
expand

# EXTRACT
extract do local
extract no resistance
extract do aliases
extract all

# NETLIST
ext2spice lvs
ext2spice format ngspice
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
# Without -d, Magic lumps much of a net's diffusion onto one device, and merging
# multiplies that by M. Spreading it by width keeps each net's junction total.
set flat [file join $work $cell.spice]
ext2spice -d -o $flat

# FINGERS
# Magic writes merged fingers as w of one finger and M of them. The kit's models
# give a different current for that than for the schematic's total W with nf
# (14% less in a 1 um nfet_01v8), so each merged MOS is written back in nf form.
proc fingers {line} {
    set words [split $line]
    if {![regexp {__[np]fet_} [lindex $words 5]]} {return $line}
    set values {}
    set kept {}
    foreach word $words {
        if {[regexp {^([A-Za-z]+)=(.*)$} $word -> key value]} {
            dict set values [string tolower $key] $value
        } else {
            lappend kept $word
        }
    }
    if {![dict exists $values m]} {return $line}
    set count [dict get $values m]
    dict unset values m
    foreach key {w ad as pd ps} {
        if {[dict exists $values $key]} {
            dict set values $key [format %.6g [expr {[dict get $values $key] * $count}]]
        }
    }
    dict set values nf $count
    dict for {key value} $values {lappend kept $key=$value}
    return [join $kept]
}

# NET NAMES
# An inner net of a placed cell comes out as instance/net. Benches probe it as
# instance_net, the name that a flattened schematic gives it.
set source [open $flat r]
set sink [open $out w]
while {[gets $source line] >= 0} {
    if {[string index $line 0] ne "*"} {
        set line [fingers [string map {/ _} $line]]
    }
    puts $sink $line
}
close $source
close $sink
quit -noprompt
