# extracts like decks/wire/extract.tcl, then garbles the netlist of every 25 um cell
set handle [open cells.txt r]
set cells [split [string trim [read $handle]] "\n"]
close $handle
gds read structures.gds

foreach cell $cells {
    load $cell
    select top cell
    extract style ngspice()
    extract all
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -o $cell.spice
    if {[string match *_l25p000 $cell]} {
        set handle [open $cell.spice a]
        puts $handle "C99 line0 line1 1.0q"
        close $handle
    }
}

puts "parload: finished [llength $cells]"
quit -noprompt
