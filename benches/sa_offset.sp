sense amplifier input offset, bisection on the bitline difference
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

vdd vdd 0 {vdd}
vss vss 0 0

* bitlines 50 mV below the supply, as early in a read, split evenly about it
vcm cm 0 {vdd-0.05}
vbl bl_src cm dc 0
vblb blb_src cm dc 0
rbl bl_src bl 1k
rblb blb_src blb 1k
* bitline load (estimate)
cbl bl 0 40f
cblb blb 0 40f

vsae sae_src 0 pwl(0 0 0.2n 0 0.3n {vdd})
rsae sae_src sae 1k

* chain mode: the offset is the latch's, whichever mode fires sen
xsa bl blb sae vss vss dout vdd vss senseamp

* next stage: minimum inverter and wire
xlp load dout vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xln load dout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
cdout dout 0 5f

* output latch start state, set against the likely result of each sense
.param hold_start=1
.ic v(xsa.hold)={hold_start*vdd} v(xsa.holdb)={(1-hold_start)*vdd}

.control
option noinit
save v(dout) v(xsa.sl) v(xsa.slb) v(vdd)

* vin = v(bl) - v(blb). A sense reads 1 when sl ends above slb, which
* is the side the latch took even where it is still resolving close to
* the trip point. Where the latch has resolved by 4 ns, dout at 5 ns
* must agree. The first two senses check that the end points read 0 and
* 1, the next ten halve the bracket to 62.5 uV. The bracket of +-32 mV is
* more than five offset sigmas, and an offset outside it fails the run at
* its end points. Results live in the const plot because every tran opens
* a new plot, so each is made there first.
let lo = -0.032
let hi = 0.032
let step = 0
let steps = 12
let fault = 0
let vin = 0
let one = 1
let resolved = 0
let dout_one = 0
while step < steps
  if step eq 0
    let vin = lo
  else
    if step eq 1
      let vin = hi
    else
      let vin = (lo + hi) / 2
    end
  end
  if one
    alterparam hold_start = 1
  else
    alterparam hold_start = 0
  end
  reset
  alter vbl dc = vin / 2
  alter vblb dc = -vin / 2
  tran 20p 5n
  meas tran sl_mid find v(xsa.sl) at=4n > /dev/null
  meas tran slb_mid find v(xsa.slb) at=4n > /dev/null
  let last = length(time) - 1
  let const.one = v(xsa.sl)[last] gt v(xsa.slb)[last]
  let const.resolved = abs(sl_mid - slb_mid) gt 0.8 * v(vdd)[last]
  let const.dout_one = v(dout)[last] gt v(vdd)[last] / 2
  destroy
  if resolved
    if one ne dout_one
      echo "sa_offset: ERROR dout does not follow the latch at vin = $&vin V"
      let fault = 1
    end
  end
  if step lt 2
    if not resolved
      echo "sa_offset: ERROR the latch did not resolve at the end point vin = $&vin V"
      let fault = 1
    end
  end
  if step eq 0
    if one
      echo "sa_offset: ERROR the low end point reads 1, vin = $&vin V"
      let fault = 1
    end
  end
  if step eq 1
    if not one
      echo "sa_offset: ERROR the high end point reads 0, vin = $&vin V"
      let fault = 1
    end
  end
  if fault
    quit 1
  end
  if step gt 1
    if one
      let hi = vin
    else
      let lo = vin
    end
  end
  let step = step + 1
end

let offset = 500 * (lo + hi)
echo "offset_mv = $&offset"
.endc
.end
