# GDS of the pictured cells, run in Magic with the sky130A rc file
drc off
locking disable
crashbackups stop
set mag_dir build/mag
set gds_dir build/pictures
set cells {synapse multiplier row5_hold}

file mkdir $gds_dir
addpath $mag_dir
set status 0
foreach cell $cells {
    set source [file join $mag_dir $cell.mag]
    set target [file join $gds_dir $cell.gds]
    file delete -force $target

    # Magic makes an empty cell of any name it cannot find, so the file is looked for first.
    if {![file isfile $source]} {
        puts "pictures: $source is missing (make layout)"
        set status 1
        break
    }
    load $cell
    select top cell
    expand
    lassign [box values] left bottom right top
    if {$right <= $left || $top <= $bottom} {
        puts "pictures: $cell is empty"
        set status 1
        break
    }

    gds write $target
    if {![file isfile $target] || [file size $target] == 0} {
        puts "pictures: no GDS written for $cell"
        set status 1
        break
    }
    puts "pictures: wrote $target"
}
exit $status
