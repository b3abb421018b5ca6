# Flat extraction of one built cell for our own benches, run in Magic with the sky130A rc file

# The pfets take their bulk from wells drawn in the parent cells, so the
# cell is flattened first. Merged ports are left merged (short none), and
# Magic names each merge in a warning that the caller reads.
set cell $env(ASCOT_EXTRACT_CELL)
set source [file normalize $env(ASCOT_EXTRACT_DIR)]
set folder [file normalize $env(ASCOT_EXTRACT_OUT)]

if {[catch {
    if {![file isfile [file join $source $cell.mag]]} {
        error "no [file join $source $cell.mag]"
    }
    addpath $source
    load $cell
    flatten ${cell}_flat
    load ${cell}_flat
    select top cell

    cd $folder
    extract path .
    extract all
    ext2spice lvs
    ext2spice short none
    ext2spice subcircuit top on
    ext2spice -o ${cell}_flat.spice
} message]} {
    puts "extract: failed: $message"
    exit 1
}
puts "extract: wrote [file join $folder ${cell}_flat.spice]"
exit 0
