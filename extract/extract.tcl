# Extract one kit cell from its .mag with Magic: devices and every coupling capacitance (cthresh 0),
# ports in the kit schematic's order. Writes OUT/CELL.spice and OUT/CELL.bbox (width height, microns).
# Run: UVIX_CELL=sky130_fd_sc_hd__inv_1 UVIX_OUT=build/extracted \
#      magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract/extract.tcl
set cell $::env(UVIX_CELL)
set out [file normalize $::env(UVIX_OUT)]
set kit_spice $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
file mkdir $out/ext

proc fail {msg} {
    puts stderr "extract.tcl: $msg"
    exit 1
}

# The kit schematic's port order, from its subckt line.
set f [open $kit_spice]
set ports {}
while {[gets $f line] >= 0} {
    set words [regexp -all -inline {\S+} $line]
    if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} {
        set ports [lrange $words 2 end]
        break
    }
}
close $f
if {$ports eq {}} { fail "no .subckt $cell in $kit_spice" }
set pf [open $out/ext/$cell.ports.spice w]
puts $pf ".subckt $cell $ports\n.ends"
close $pf

if {[catch {load $cell -dereference}]} { fail "cannot load $cell" }
if {[cellname list exists $cell] == 0} { fail "$cell did not load" }
readspice $out/ext/$cell.ports.spice

# Abutment box, for the area.
set bb [property FIXED_BBOX]
if {[llength $bb] != 4} { fail "$cell has no FIXED_BBOX" }
set s [cif scale out]
set w [expr {([lindex $bb 2] - [lindex $bb 0]) * $s}]
set h [expr {([lindex $bb 3] - [lindex $bb 1]) * $s}]

select top cell
# .ext files land in the current folder, whatever `extract path` says.
cd $out/ext
extract do local
extract all
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o $out/$cell.spice

# The subckt line must carry the kit's port order.
set f [open $out/$cell.spice]
set got {}
while {[gets $f line] >= 0} {
    set words [regexp -all -inline {\S+} $line]
    if {[lindex $words 0] eq ".subckt"} { set got [lrange $words 2 end]; break }
}
close $f
if {$got ne $ports} { fail "ports of $cell came out as {$got}, the kit schematic has {$ports}" }

set bf [open $out/$cell.bbox w]
puts $bf [format "%.4f %.4f" $w $h]
close $bf
quit -noprompt
