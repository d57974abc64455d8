# sram16x16 bitline precharge and equaliser, one column wide

proc draw_precharge {} {
    load precharge

    set width 4.80
    set height 4.36

    # pch_b buffer, PMOS in the vdd well below and NMOS above
    centred_fet pfet invp1 0.42 1.60 1.34
    centred_fet pfet invp2 0.60 3.20 1.25
    centred_fet nfet invn1 0.42 1.60 2.41
    centred_fet nfet invn2 0.42 3.20 2.41

    # precharge pair and equaliser on one gate line, under the bitlines
    centred_fet pfet pchl 0.60 0.90 3.68 90
    centred_fet pfet eq 0.42 2.40 3.68 90
    centred_fet pfet pchr 0.60 3.90 3.68 90

    # The vdd well keeps 0.64 um clear of the bottom edge. The vdd_array well spans
    # the column and narrows to the bitcells' strip for its last 0.03 um, which
    # keeps it 0.34 um from the pass gates of the first bitcell.
    rect nwell 1.00 0.64 3.80 1.86
    rect nwell 0 3.13 $width 4.33
    rect nwell 1.285 4.33 3.515 $height

    # buffer gates and inputs
    rect poly 1.525 1.68 1.675 2.07
    rect poly 1.22 1.75 1.675 2.02
    rect pc 1.30 1.80 1.47 1.97
    rect li 1.22 1.80 1.55 1.97
    rect poly 3.125 1.68 3.275 2.07
    rect poly 2.82 1.75 3.275 2.02
    rect pc 2.90 1.80 3.07 1.97

    # pch_mid, first stage out to second stage in
    rect li 1.735 1.11 1.905 2.64
    rect li 1.735 1.80 3.15 1.97

    # pch_gate, second stage out to the gate line
    rect li 3.335 0.93 3.505 2.98
    rect li 2.95 2.81 3.505 2.98
    rect li 2.95 2.81 3.12 3.845
    rect poly 0.47 3.605 4.33 3.755
    rect poly 2.90 3.515 3.17 3.845
    rect pc 2.95 3.595 3.12 3.765

    # taps between the buffer stages
    rect nsd 2.235 1.00 2.565 1.55
    rect nsc 2.315 1.255 2.485 1.425
    rect li 2.315 1.175 2.485 1.505
    rect psd 2.235 2.20 2.565 2.62
    rect psc 2.315 2.325 2.485 2.495
    rect li 2.315 2.245 2.485 2.575

    # vdd and vss buses on metal1, taken up to their metal3 lines
    contact_bus {1.295 2.315 2.895} 1.255
    contact_bus {1.295 2.315 2.895} 2.325
    via via1 2.27 1.21 2.53 1.47
    via via2 2.26 1.10 2.54 1.38
    via via1 2.27 2.28 2.53 2.54
    via via2 2.26 2.375 2.54 2.655

    # pch_b down to the first stage
    via mcon 1.30 1.80 1.47 1.97
    via via1 1.255 1.755 1.515 2.015
    via via2 1.245 1.745 1.525 2.025

    # bitline side: pchl and eq share the bl contact row, eq reaches blb on metal1
    rect li 0.58 3.815 2.63 3.985
    via mcon 0.82 3.815 0.99 3.985
    via via1 0.77 3.77 1.03 4.03
    via mcon 3.81 3.815 3.98 3.985
    via via1 3.77 3.77 4.03 4.03
    via mcon 2.315 3.375 2.485 3.545
    rect m1 2.285 3.345 4.08 3.575
    via via1 3.77 3.33 4.03 3.59

    # vdd_array: well tap in the left gap, and a second drop beyond blb
    rect nsd 1.47 3.31 1.92 3.55
    rect nsc 1.61 3.375 1.78 3.545
    rect li 0.58 3.375 1.86 3.545
    via mcon 1.61 3.375 1.78 3.545
    via via1 1.565 3.33 1.825 3.59
    via via2 1.555 3.32 1.835 3.60
    rect li 4.165 2.93 4.495 3.545
    via mcon 4.245 2.975 4.415 3.145
    via via1 4.20 2.945 4.46 3.205
    via via2 4.19 3.005 4.47 3.285

    # column lines
    bitline_tracks $height
    pin vdd m3 0 1.075 $width 1.405
    pin pch_b m3 0 1.72 $width 2.05
    pin vss m3 0 2.35 $width 2.68
    pin vdd_array m3 0 2.98 $width 3.61 ;# tall enough for both of its drops

    return [dict create pch_b {met3 0 1.72 4.80 2.05} vss {met3 0 2.35 4.80 2.68} \
        vdd_array {met3 0 2.98 4.80 3.61} vdd {met3 0 1.075 4.80 1.405}]
}
