# Magic batch extraction of one kit cell
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tcl/extract.tcl
# with CELL, MODE (rc or c) and OUT (the .spice to write) in the environment.

set cell $::env(CELL)
set mode $::env(MODE)
set out  [file normalize $::env(OUT)]
set pdk  $::env(PDK_ROOT)/sky130A
set work [file dirname $out]/work_${mode}_$cell

# The tech file that the magicrc loaded, for the extraction manifest
puts "tech file [tech filename]"

file mkdir $work
cd $work
load $pdk/libs.ref/sky130_fd_sc_hd/mag/$cell.mag
select top cell
extract path $work
extract all

# In rc mode jointdelaywatch replaces extresist's capacitors with those of
# the c extraction, because extresist counts each coupling twice
if {$mode eq "rc"} {
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice extresist on
} elseif {$mode ne "c"} {
    puts stderr "extract.tcl: unknown MODE $mode (rc or c)"
    quit -noprompt
}

ext2spice lvs
ext2spice cthresh 0
ext2spice -p $work -o $work/$cell.spice

# Port order of the kit schematic
set kit [open $pdk/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice]
set header ""
while {[gets $kit line] >= 0} {
    if {[regexp "^\\.subckt $cell " $line]} {
        set header [string trim $line]
        break
    }
}
close $kit
if {$header eq ""} {
    puts stderr "extract.tcl: $cell has no subcircuit in the kit schematic"
    quit -noprompt
}

set in [open $work/$cell.spice]
set text [read $in]
close $in
set lines [split $text \n]
set index [lsearch -regexp $lines "^\\.subckt $cell "]
if {$index < 0} {
    puts stderr "extract.tcl: Magic wrote no subcircuit for $cell"
    quit -noprompt
}
if {[lsort [lrange [lindex $lines $index] 2 end]] ne [lsort [lrange $header 2 end]]} {
    puts stderr "extract.tcl: ports of $cell differ from the kit schematic"
    quit -noprompt
}
set lines [lreplace $lines $index $index $header]

set fh [open $out w]
puts $fh "* $cell extracted by Magic from the kit layout, mode $mode"
puts -nonewline $fh [join $lines \n]
close $fh
file delete -force $work
quit -noprompt
