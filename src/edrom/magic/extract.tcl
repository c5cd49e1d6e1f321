# layout from the kit only. The run folder must stay on the search path, because
# without it Magic wrote the .ext files beside the extract path and ext2sim
# could not open them.
path search "@mag_dir ."
load @cell
select top cell

# extraction with coupling capacitance, in the ngspice style of the kit's tech file
extract style ngspice(@variant)
extract path ext
extract do capacitance
extract do coupling
extract all

# resistance with extresist, which needs the top cell selected above.
# ext2sim writes the .sim and .nodes files into the working folder even with
# -p, and extresist reads them from there, so Magic runs in the run folder.
ext2sim labels on
ext2sim -p ext
extresist tolerance @tolerance
extresist all

# rc netlist
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -p ext -o @cell.spice

# plain lvs netlist from the same .ext files
ext2spice lvs
ext2spice extresist off
ext2spice -p ext -o @cell.plain.spice

puts stdout "@done"
quit -noprompt
