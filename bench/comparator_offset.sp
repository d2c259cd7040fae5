comparator_offset : input-referred offset of the comparator, one Monte Carlo sample
* ==============================================================================
* comparator_offset.sp : input-referred offset, one mismatch sample a run
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------

vsup    vdd   0     {vdd}
vgnd    vss   0     0
vclk    clk   vss   pulse(0 {vdd} 10n 100p 100p {0.5/fclk-100p} {1/fclk})

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* The difference ramps from -20 mV at the first clock edge to +20 mV at edge
* 81, 0.5 mV an edge, more than five times the offset sigma either way. It
* moves by 35 uV within a 1 ns decision, which is small against the step.

.param tfirst = {10n + 50p}
.param tlast  = {10n + 50p + 80/fclk}
vsigp   sigp  vss   pwl(0 {vincm-10m} {tfirst} {vincm-10m} {tlast} {vincm+10m})
vsign   sign  vss   pwl(0 {vincm+10m} {tfirst} {vincm+10m} {tlast} {vincm-10m})
rinp    sigp  inp   100
rinn    sign  inn   100
* stand-in for the held DAC array, one side each
cdacp   inp   vss   4.7p
cdacn   inn   vss   4.7p

* ------------------------------------------------------------------------------
* Comparator and load
* ------------------------------------------------------------------------------
* The SR latch starts with q low, so the first rise of q marks the
* transition. q drives one kit buf_2 input and the routed wire, as in the IP.

xdut    inp   inn   clk   q     qb    vdd   vss   comparator
vlogic  vlog  0     {vdd}
xbq     q     vss   vss   vlog  vlog  qlogic sky130_fd_sc_hd__buf_2
cwire   q     vss   3.2f
.ic v(q)=0 v(qb)={vdd}

.save v(clk) v(q) v(inp) v(inn) v(vdd)
.tran 50p {10n + 81/fclk}

.control
set num_threads=1
run

* ------------------------------------------------------------------------------
* Transition search
* ------------------------------------------------------------------------------
* The run fails without a figure when q is already high after the first
* decision or still low after the last, because the offset then lies outside
* the ramp.

let vh     = v(vdd)[0]/2
let vdiff  = v(inp) - v(inn)
let t1     = -1
meas tran t1 when v(clk)=$&vh rise=1
let t2     = -1
meas tran t2 when v(clk)=$&vh rise=2
let tf1    = -1
meas tran tf1 when v(clk)=$&vh fall=1
let tf81   = -1
meas tran tf81 when v(clk)=$&vh fall=81
if t1 < 0 or t2 < t1 or tf1 < t1 or tf81 < t1
  echo error: clock edges not found
  quit 1
end
let period = t2 - t1

* q may sit a few hundred uV below vss, so the presets lie far below it.
let qfirst = -1e3
meas tran qfirst find v(q) at=$&tf1
let qlast  = -1e3
meas tran qlast find v(q) at=$&tf81
if qfirst < -1 or qlast < -1
  echo error: q not found at the decisions
  quit 1
end
if qfirst > vh or qlast < vh
  echo error: no transition within -20 to +20 mV
  quit 1
end

let tq = -1
meas tran tq when v(q)=$&vh rise=1 td=$&tf1
if tq < tf1
  echo error: rise of q not found
  quit 1
end

* The decision that set q began at the last clock edge before tq. The offset
* is taken halfway between the input of that decision and the one before.
let nedge  = floor((tq - t1)/period)
let thigh  = t1 + nedge*period
let tlow   = thigh - period
let vhigh  = 1
meas tran vhigh find vdiff at=$&thigh
let vlow   = 1
meas tran vlow find vdiff at=$&tlow
if vhigh > 0.5 or vlow > 0.5 or nedge < 1
  echo error: input at the transition not found
  quit 1
end
let offset_mv = 1e3*(vhigh + vlow)/2
print offset_mv
.endc

.end
