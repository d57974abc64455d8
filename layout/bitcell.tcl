# sram16x16 6T bitcell, one column wide

proc draw_bitcell {} {
    load bitcell

    set width 4.80
    set height 2.90

    # transistors, q side on the left and qb side mirrored on the right
    # Every diffusion keeps 0.315 um from the cell edges, so that its implant keeps
    # half the implant spacing from whatever is placed next to the cell.
    centred_fet nfet pg1 0.50 0.63 0.68 90
    centred_fet nfet pd1 0.63 0.63 1.68 90
    centred_fet pfet pu1 0.42 1.805 1.68 90
    centred_fet nfet pg2 0.50 [expr {$width - 0.63}] 0.68 90
    centred_fet nfet pd2 0.63 [expr {$width - 0.63}] 1.68 90
    centred_fet pfet pu2 0.42 [expr {$width - 1.805}] 1.68 90

    # vdd_array well, one strip for the whole column
    rect nwell 1.285 0 3.515 $height

    # wordline poly through both pass gates, strapped on metal1
    rect poly 0 0.605 $width 0.755
    mirrored poly 1.065 0.515 1.335 0.845
    mirrored pc 1.115 0.595 1.285 0.765
    mirrored li 1.115 0.515 1.285 0.945
    mirrored_via mcon 1.115 0.775 1.285 0.945
    rect m1 0 0.745 $width 0.975

    # bitline contacts
    mirrored_via mcon 0.69 0.375 0.86 0.545
    mirrored_via via1 0.77 0.33 1.03 0.59

    # inverter gate lines, qb on the left pair and q on the right pair,
    # each taken to its own contact in the middle of the cell
    rect poly 0.185 1.605 2.24 1.755
    rect poly 2.09 1.605 2.24 2.265
    rect poly 2.09 1.995 2.565 2.265
    rect pc 2.315 2.045 2.485 2.215
    rect poly 2.56 1.605 4.615 1.755
    rect poly 2.56 0.98 2.71 1.755
    rect poly 2.235 0.98 2.71 1.25
    rect pc 2.315 1.03 2.485 1.20

    # storage nodes on li, crossing over in the middle
    mirrored li 0.465 0.815 0.795 1.545
    rect li 0.295 1.375 2.25 1.545
    rect li 2.08 1.03 2.25 1.545
    rect li 2.08 1.03 2.565 1.20
    rect li 2.425 1.375 4.505 1.545
    rect li 2.425 1.375 2.595 2.215
    rect li 2.235 2.045 2.595 2.215

    # substrate taps and vss
    mirrored psd 0.315 2.315 0.945 2.585
    mirrored psc 0.545 2.385 0.715 2.555
    mirrored li 0.465 1.815 0.795 2.555
    mirrored_via mcon 0.545 2.385 0.715 2.555
    rect m1 0 2.355 $width $height

    # well tap and vdd_array, taken up to metal3 beside pu1
    rect nsd 2.675 2.315 3.205 2.585
    rect nsc 2.855 2.385 3.025 2.555
    mirrored li 1.575 1.815 2.035 2.555
    rect li 1.575 2.385 3.225 2.555
    via mcon 1.72 1.815 1.89 1.985
    via via1 1.675 1.77 1.935 2.03
    via via2 1.665 1.76 1.945 2.04
    rect m3 1.615 1.735 1.995 2.40
    rect m3 0 2.40 $width $height

    # ports
    bitline_tracks $height
    pin wl m1 0 0.745 $width 0.975
    pin vss m1 0 2.355 $width $height
    pin vdd m3 0 2.40 $width $height
    pin q li 1.06 1.375 1.23 1.545
    pin qb li 3.57 1.375 3.74 1.545

    return [dict create q {li1 1.06 1.375 1.23 1.545} qb {li1 3.57 1.375 3.74 1.545}]
}
