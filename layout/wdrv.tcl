# sram16x16 write driver, one column wide

proc draw_wdrv {} {
    load wdrv

    set width 4.80
    set height 4.30

    # din inverter and the two we stages, PMOS in the vdd well below
    centred_fet pfet dinp 0.42 1.40 0.705
    centred_fet nfet dinn 0.42 1.40 1.775
    centred_fet pfet wep2 0.60 2.75 0.615
    centred_fet nfet wen2 0.42 2.75 1.775
    centred_fet pfet wep1 0.42 3.95 0.705
    centred_fet nfet wen1 0.42 3.95 1.775

    # pull-down stacks under the bitlines, we device on the bitline side
    centred_fet nfet datl 0.84 0.90 2.62 90
    centred_fet nfet wel 0.84 0.90 3.62 90
    centred_fet nfet datr 0.84 3.90 2.62 90
    centred_fet nfet wer 0.84 3.90 3.62 90

    # The vdd well spans the column and reaches the bottom edge, where it merges
    # with the sense amplifier's vdd well.
    rect nwell 0 0 $width 1.225

    # stage gates and inputs
    rect poly 1.325 1.045 1.475 1.435
    rect poly 1.00 1.115 1.475 1.385
    rect pc 1.08 1.165 1.25 1.335
    rect li 1.00 1.165 1.33 1.335
    rect poly 2.675 1.045 2.825 1.435
    rect poly 2.675 1.115 3.155 1.385
    rect pc 2.905 1.165 3.075 1.335
    rect poly 3.875 1.045 4.025 1.435
    rect poly 3.875 1.115 4.355 1.385
    rect pc 4.105 1.165 4.275 1.335
    rect li 4.025 1.165 4.355 1.335

    # we_mid, first we stage out to second stage in
    rect li 3.645 0.475 3.815 2.005
    rect li 2.825 1.165 3.815 1.335

    # we_gate, up the middle to the gate line of wel and wer
    rect li 2.445 0.295 2.615 3.785
    rect poly 0.35 3.545 4.45 3.695
    rect poly 2.395 3.455 2.665 3.785
    rect pc 2.445 3.535 2.615 3.705

    # din_b, up beside the left stack to the gate of datl
    rect li 1.535 0.475 1.705 2.785
    rect poly 0.35 2.545 1.755 2.695
    rect poly 1.485 2.455 1.755 2.785
    rect pc 1.535 2.535 1.705 2.705

    # din gate of datr
    rect poly 3.045 2.545 4.45 2.695
    rect poly 3.045 2.455 3.315 2.785
    rect pc 3.095 2.535 3.265 2.705
    rect li 3.095 2.455 3.265 2.785

    # pull_bl and pull_blb between the stacked devices
    mirrored li 0.60 2.755 1.20 3.485

    # taps beside the din inverter
    rect nsd 0.315 0.365 0.765 0.915
    rect nsc 0.455 0.62 0.625 0.79
    rect li 0.455 0.54 0.625 0.87
    rect psd 0.315 1.565 0.765 1.985
    rect psc 0.455 1.69 0.625 1.86
    rect li 0.455 1.61 0.625 1.94

    # vdd and vss buses on metal1, taken up to their metal3 lines
    contact_bus {0.455 1.095 2.885 4.085} 0.62
    contact_bus {0.455 1.095 2.885 4.085} 1.69 4.33
    via mcon 0.50 2.315 0.67 2.485
    rect m1 0.47 1.92 0.70 2.545
    via mcon 4.13 2.315 4.30 2.485
    rect m1 4.10 1.92 4.33 2.545
    via via1 1.80 0.575 2.06 0.835
    via via2 1.79 0.465 2.07 0.745
    via via1 1.80 1.645 2.06 1.905
    via via2 1.79 1.74 2.07 2.02

    # we down to the first stage, its metal2 outside blb to clear the track
    via mcon 4.105 1.165 4.275 1.335
    via via1 4.19 1.12 4.45 1.38
    via via2 4.19 1.11 4.47 1.39

    # din drops from metal4 and runs on metal2 to both of its gates
    rect m4 2.25 0 2.55 2.675
    via via3 2.24 2.355 2.56 2.675
    via via2 2.26 2.375 2.54 2.655
    rect m3 2.00 2.35 2.80 2.68 ;# wide for the metal3 minimum area
    rect m2 2.27 1.12 2.53 2.705
    via via1 2.27 1.12 2.53 1.38
    via mcon 1.08 1.165 1.25 1.335
    rect m1 1.05 1.105 2.58 1.395
    via via1 2.27 2.49 2.53 2.75
    via mcon 3.095 2.535 3.265 2.705
    rect m1 2.22 2.475 3.295 2.765

    # bitline contacts
    mirrored_via mcon 0.82 3.755 0.99 3.925
    mirrored_via via1 0.77 3.71 1.03 3.97

    # column lines
    bitline_tracks $height
    pin din m4 2.25 0 2.55 2.675
    pin vdd m3 0 0.44 $width 0.77
    pin we m3 0 1.085 $width 1.415
    pin vss m3 0 1.715 $width 2.045

    return [dict create din {met4 2.25 0 2.55 2.675} we {met3 0 1.085 4.80 1.415} \
        vss {met3 0 1.715 4.80 2.045} vdd {met3 0 0.44 4.80 0.77} \
        we_gate {li1 2.445 3.065 2.615 3.235}]
}
