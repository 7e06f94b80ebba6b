# =============================================================================
# extract.tcl : capacitance extraction of the drawn cdta, parallel units merged
# =============================================================================
# Run from the project root after layout/cdta.tcl:
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl
# Writes build/layout/cdta_merged.spice, the flat netlist of build/layout/
# cdta.mag with every device Magic extracts. Units drawn
# side by side with the same size and the same four nets are one device with
# M units, as in the schematic: ngspice then reads a filter deck in about 14 s
# instead of 70 s, since each unit is otherwise its own instance of the kit's
# binned subcircuit. Parallel units are exact. Capacitances under 0.1 fF
# (2770 of 5158, 1.1% of the 11.79 pF) are dropped, which takes an
# operating point with its AC sweep at tt from 25 to 14 s on average and
# moves the gain at 100 kHz by under 0.01 dB at every trim code (design
# notes 7.27). Dropping those under 0.5 fF once made Newton fail at ss_cold,
# before the operating points had start values (design notes 7.17).

cd build/layout
load cdta
flatten cdta_flat
load cdta_flat
select top cell
extract all
ext2spice lvs
ext2spice format ngspice
ext2spice cthresh 0.1
ext2spice merge aggressive
ext2spice -o cdta_flat.spice

# The flat cell is written under its own name; the filter instantiates cdta
set in [open cdta_flat.spice r]
set text [read $in]
close $in
if {![regsub -line {^\.subckt cdta_flat } $text {.subckt cdta } text]} {
    puts "extract: no .subckt cdta_flat line in cdta_flat.spice"
    quit -noprompt
}
set out [open cdta_merged.spice w]
puts -nonewline $out $text
close $out
quit -noprompt
