proc flatten_cell {cell} {
    set root [pwd]
    set out [file join $root build check $cell]
    file delete -force $out
    file mkdir $out
    units internal
    path search [concat $root/build/layout [path search]]
    load $root/build/layout/$cell
    set claim [property pattern]
    flatten ${cell}_flat
    load ${cell}_flat

    # Flatten drops cell properties, and the checker reads the claimed unit order
    if {$claim ne ""} {
        property pattern $claim
    }
    cd $out
    save ${cell}_flat

    extract style ngspice()
    extract path $out
    extract all
    cd $root
}

# Cell name from the environment, since Magic takes no script arguments
if {[catch {flatten_cell $env(CELL)} message]} {
    puts stderr "flatten failed: $message"
    exit 1
}
quit -noprompt
