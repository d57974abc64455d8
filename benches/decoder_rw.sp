sram16x16 row decoder: every address with wl_en low and high, each wordline loaded as by 16 columns
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/wldrv.spice
.include ../cells/rowdec.spice
.include ../cells/column.spice
.options method=gear

vvdd vdd 0 {vdd}

* decoder, with close_b held high as in chain mode and writes
xdec a0 a1 a2 a3 wl_en close_b en_row wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 rowdec

* The replica's wordline driver on en_row, firing in every window as in a
* self-timed read. Its rwl is loaded as a wordline, because the replica's rwl
* load stands for 16 columns.
xrwl vdd vdd en_row rwl vdd 0 wldrv

* 16 columns on every wordline and on rwl. The values are set in .control
* from the reference column below.
cload0 wl0 0 1f
cload1 wl1 0 1f
cload2 wl2 0 1f
cload3 wl3 0 1f
cload4 wl4 0 1f
cload5 wl5 0 1f
cload6 wl6 0 1f
cload7 wl7 0 1f
cload8 wl8 0 1f
cload9 wl9 0 1f
cload10 wl10 0 1f
cload11 wl11 0 1f
cload12 wl12 0 1f
cload13 wl13 0 1f
cload14 wl14 0 1f
cload15 wl15 0 1f
cload_replica rwl 0 1f

* reference column, idle and precharged, wl0 held at half swing through
* 1 GOhm for a small-signal reading of its load
xref ref_wl 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 ref_dout vdd vdd 0 column
rref_wl ref_wl ref_bias 1g
vref ref_bias 0 {vdd/2}
iref_wl 0 ref_wl dc 0 ac 1
cref ref_dout 0 5f
.nodeset v(xref.q0)={vdd} v(xref.qb0)=0

* Address k from 20k ns, in order 0 to 15, and wl_en high from 5.3 to 13.0 ns
* into each window. This is the datasheet's cycle with the clock edge 5 ns into
* the window: the address moves at 15 ns of the previous cycle, wl_en is high
* 0.3 to 8.0 ns after the edge, and precharge starts at 10 ns.
va0 a0_drive 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
va1 a1_drive 0 pulse(0 {vdd} 40n 100p 100p 39.9n 80n)
va2 a2_drive 0 pulse(0 {vdd} 80n 100p 100p 79.9n 160n)
va3 a3_drive 0 pulse(0 {vdd} 160n 100p 100p 159.9n 320n)
vwl_en wl_en_drive 0 pulse(0 {vdd} 5.3n 100p 100p 7.6n 20n)
vclose_b close_b_drive 0 {vdd}
ra0 a0_drive a0 1k
ra1 a1_drive a1 1k
ra2 a2_drive a2 1k
ra3 a3_drive a3 1k
rwl_en wl_en_drive wl_en 1k
rclose_b close_b_drive close_b 1k

.control
save v(vdd) v(ref_wl) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)

* load of one column's wordline at half swing, 100 MHz
ac lin 1 100meg 100meg
let column_wl = imag(1/v(ref_wl))/(2*pi*100e6)
let load = 16*column_wl
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alter cload$row = $&load
end
alter cload_replica = $&load
let load_ff = load*1e15
echo "wordline_load_ff = $&load_ff"

* Gear with a 100 ps step limit, as the macro benches. At ss, -40 C, on the
* decoder as drawn now, a 20 ps limit moved the slowest wordline's rise and
* fall from wl_en by 0.5 % and 0.6 % and left every verdict the same (the
* CI run's deck with measures added, 2026-12-26).
tran 10p 320n 0 100p

* In each window the selected wordline must pass half swing while wl_en is
* high, and no other may reach it. Every wordline must stay below half swing
* until wl_en rises and from 2 ns after it falls, the datasheet's time from
* wl_en falling to precharge. A wordline that breaks any of these counts once
* in that window. At ss, -40 C the slowest wordline passes half swing 1.01 ns
* after wl_en rises and 0.47 ns after it falls, both at half swing (the same
* run). The masks pick the time points of each phase.
let half = v(vdd)[0]/2
let wrong = 0
foreach address 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let start = $address*20e-9
  let window = (time ge start)*(time le start + 20e-9)
  let before = (time ge start)*(time le start + 5.3e-9)
  let enabled = (time ge start + 5.3e-9)*(time le start + 13e-9)
  let after = (time ge start + 15e-9)*(time le start + 20e-9)
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let wave = v(wl$row)
    let selected = $row eq $address
    let own = (vecmax(wave*enabled) lt half) + (vecmax(wave*before) gt half) + (vecmax(wave*after) gt half)
    let other = vecmax(wave*window) gt half
    let wrong = wrong + ((selected*own + (1 - selected)*other) gt 0)
  end
end
echo "wrong_wordlines = $&wrong"
.endc
.end
