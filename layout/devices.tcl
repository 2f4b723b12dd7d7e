# MDAC core device cells

# generate one device and write it under its own name
proc device {name type args} {
    set before [cellname list allcells]
    magic::gencell sky130::$type xdevice {*}$args
    foreach cell [cellname list allcells] {
        if {[lsearch -exact $before $cell] < 0 && [string match ${type}_* $cell]} { set made $cell }
    }
    load $made
    cellname rename $made $name
    gds write build/gds/devices/$name.gds
    puts "device $name"
}

# keep gate contacts on top and guard-ring metal on the left, so every terminal leaves vertically
set mos {topc 1 botc 0 viagl 100 viagr 0 viagt 0 viagb 0 m 1}

load scratch
device unit sky130_fd_pr__cap_mim_m3_1 w 4.85 l 4.85 nx 1 ny 1
device cbw sky130_fd_pr__cap_mim_m3_1 w 13.08 l 13.08 nx 1 ny 1
device rload sky130_fd_pr__res_high_po_1p41 l 20
device rref sky130_fd_pr__res_high_po_1p41 l 66
device pair sky130_fd_pr__nfet_01v8_lvt w 7.5 l 0.35 nf 4 {*}$mos
device tail sky130_fd_pr__nfet_01v8 w 10 l 0.5 nf 4 {*}$mos
device diode sky130_fd_pr__nfet_01v8 w 10 l 0.5 nf 1 {*}$mos
device rstp sky130_fd_pr__pfet_01v8_lvt w 4 l 0.35 nf 2 {*}$mos
device rstn sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 nf 1 {*}$mos
device shp sky130_fd_pr__pfet_01v8_lvt w 6 l 0.35 nf 4 {*}$mos
device shn sky130_fd_pr__nfet_01v8_lvt w 6 l 0.15 nf 1 {*}$mos
device bufn sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 {*}$mos
device bufp sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 {*}$mos

# bootstrap switch
foreach width {0.5 0.7 1 1.5 2 3 4 6 8 16} {
    device bs_nfet_[string map {. p} $width] sky130_fd_pr__nfet_01v8 w $width l 0.15 nf 1 {*}$mos
}
foreach width {0.5 1 1.4 2 3 6} {
    device bs_pfet_[string map {. p} $width] sky130_fd_pr__pfet_01v8 w $width l 0.15 nf 1 {*}$mos
}
device bs_boost_gate sky130_fd_pr__cap_mim_m3_1 w 22.21 l 22.21 nx 1 ny 1
device bs_boost_front sky130_fd_pr__cap_mim_m3_1 w 11.03 l 11.03 nx 1 ny 1
device bs_delay_load sky130_fd_pr__cap_mim_m3_1 w 4 l 4 nx 1 ny 1
device bs_delay_gate sky130_fd_pr__cap_mim_m3_1 w 5.5 l 5.5 nx 1 ny 1
device bs_fen_load sky130_fd_pr__cap_mim_m3_1 w 3.87 l 3.87 nx 1 ny 1
device bs_p1d_load sky130_fd_pr__cap_mim_m3_1 w 2.24 l 2.24 nx 1 ny 1

# MDAC switch slices
device sw_n2 sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 {*}$mos
device sw_n1 sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 {*}$mos
device sw_n05 sky130_fd_pr__nfet_01v8 w 0.5 l 0.15 nf 1 {*}$mos
device sw_p2 sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 1 {*}$mos
device sw_p1 sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 {*}$mos
device sw_shn sky130_fd_pr__nfet_01v8_lvt w 2 l 0.15 nf 1 {*}$mos
device sw_shp sky130_fd_pr__pfet_01v8_lvt w 4 l 0.35 nf 1 {*}$mos
device sw_rfn sky130_fd_pr__nfet_01v8 w 4 l 0.15 nf 1 {*}$mos
device sw_rfp sky130_fd_pr__pfet_01v8 w 4 l 0.15 nf 1 {*}$mos

# pr buffers, one finger a cell because fingers of 0.15 um interleave their gate contacts
device sw_n1p5 sky130_fd_pr__nfet_01v8 w 1.5 l 0.15 nf 1 {*}$mos
device sw_p3 sky130_fd_pr__pfet_01v8 w 3 l 0.15 nf 1 {*}$mos
device sw_p4 sky130_fd_pr__pfet_01v8 w 4 l 0.15 nf 1 {*}$mos
quit -noprompt
