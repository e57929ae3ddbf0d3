# The bank as the benches simulate it: Magic's own extraction of the flat layout, with parallel
# devices merged into one line and junction areas shared out among the devices of each node.
crashbackups stop
drc off
set source $env(PEX_GDS)
set labels $env(PEX_LABELS)
set target $env(PEX_NETLIST)

gds read $source
load fine_bank
flatten fine_bank_flat
load fine_bank_flat
select top cell
expand
port makeall

# NET NAMES
# Inner nets get the schematic's flattened names, so that probes and the bank bench find them.
# They are placed after the ports are made, so that they stay inner nets.
set stream [open $labels]
foreach line [split [read $stream] \n] {
    if {[llength $line] != 4} { continue }
    lassign $line name layer x y
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}
close $stream

extract do local
extract no resistance
extract do aliases
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract all

# One netlist as drawn and one with parallel devices merged, for the check that merging keeps
# every width and junction area.
ext2spice merge none
ext2spice -d -o [file rootname $target].unmerged.spice
ext2spice merge conservative
ext2spice -d -o [file rootname $target].raw.spice
quit -noprompt
