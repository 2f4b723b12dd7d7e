# LEF views of the drawn blocks

# port directions, every other port inout
set inputs {
    mdac_core {p1 p1e}
    bootsw {p1 cal}
    mdac_switches {p2 pr swap d* db*}
}
set outputs {
    mdac_core {outp outn}
    bootsw {gate}
    mdac_switches {}
}

foreach cell $::env(DRAWN) {
    # read the block and make every label a port
    if {![file exists build/gds/$cell.gds]} {
        puts "lef: build/gds/$cell.gds is missing"
        exit 1
    }
    gds read build/gds/$cell.gds
    load $cell
    select top cell
    port makeall

    # supplies and directions
    for {set index [port first]} {$index <= [port last]} {incr index} {
        set label [port $index name]
        set class inout
        foreach pattern [dict get $inputs $cell] { if {[string match $pattern $label]} { set class input } }
        foreach pattern [dict get $outputs $cell] { if {[string match $pattern $label]} { set class output } }
        port $label class $class
        if {$label eq "vdd"} { port $label use power }
        if {$label eq "vss"} { port $label use ground }
    }

    # pins on their metal, the rest as obstruction
    lef write build/lef/$cell.lef -hide
    puts "lef $cell"
}
quit -noprompt
