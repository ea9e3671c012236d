# run in the batch directory: reads structures.gds and cells.txt, writes CELL.spice per cell
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract.tcl

proc read_cells {path} {
    set handle [open $path r]
    set cells {}
    foreach line [split [read $handle] "\n"] {
        set name [string trim $line]
        if {$name ne ""} {
            lappend cells $name
        }
    }
    close $handle
    return $cells
}

# a failing command would otherwise end the script with exit status 0
if {[catch {
    set cells [read_cells cells.txt]
    gds read structures.gds

    foreach cell $cells {
        load $cell
        select top cell
        extract style ngspice()
        extract all
        ext2spice cthresh 0
        ext2spice subcircuit top on
        ext2spice -o $cell.spice
        puts "parload: extracted $cell"
    }
} message]} {
    puts stderr "parload: $message"
    exit 1
}

puts "parload: finished [llength $cells]"
quit -noprompt
