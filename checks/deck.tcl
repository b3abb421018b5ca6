# Running one of our own ngspice decks at tt, with the models included file by file

source [file join [file dirname [file normalize [info script]]] mirror_hand.tcl]

# The deck loads SECTION_models.spice (tt_models.spice unless a section of
# the kit's library is named) from the folder it runs in, and finds the
# netlists through the project root on the sourcepath. Models are included
# file by file because .lib costs about 4 s a deck.
proc run_deck {root deck folder {section tt}} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the models cannot be found"
    }
    file delete -force $folder
    file mkdir $folder

    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set channel [open [file join $folder ${section}_models.spice] w]
    puts $channel [join [mirror_hand::model_lines $library $section] \n]
    close $channel

    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ngbehavior=hsa"
    puts $channel "set ng_nomodcheck"
    puts $channel "setcs sourcepath = ( \$sourcepath '$root' )"
    close $channel

    set previous [pwd]
    cd $folder
    try {
        set code [catch {exec ngspice -b $deck 2>@1} output]
    } finally {
        cd $previous
    }
    set channel [open [file join $folder run.log] w]
    puts $channel $output
    close $channel

    if {$code} {
        error "ngspice failed, see [file join $folder run.log]"
    }
    if {[regexp -line {^\s*(Error|ERROR|Fatal).*$} $output line]} {
        error "ngspice: $line"
    }
    return $output
}
