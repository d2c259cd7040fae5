comparator_memory : offset of the comparator after each previous decision
* ==============================================================================
* comparator_memory.sp : offset after a 1 and after a 0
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
* The first run ramps the difference from -40 mV at the first clock edge to
* +40 mV at edge 161, 0.5 mV an edge. It moves by 35 uV within a 1 ns
* decision, which is small against the step.
*
* The second run reads the offset after each previous decision. Every odd
* edge is forced by 40 mV, to a 1 at edges 1, 5, 9 and so on and to a 0 at
* edges 3, 7, 11, and every even edge is a test decision on a fine ramp of
* +-0.8 mV about the first run's offset. Tests of one kind are 0.04 mV
* apart.

.param tfirst = {10n + 50p}
.param tlast  = {10n + 50p + 160/fclk}
.param tforce = {10n - 0.5/fclk + 0.2n}
vramp   ramp   vss  pwl(0 -20m {tfirst} -20m {tlast} 20m)
vfine   fine   vss  pwl(0 -0.4m {tfirst} -0.4m {tlast} 0.4m)
vone    one    vss  pulse(0 20m {tforce} 100p 100p {1/fclk-100p} {4/fclk})
vzero   zero   vss  pulse(0 -20m {tforce+2/fclk} 100p 100p {1/fclk-100p} {4/fclk})
vmode   mode   vss  dc 0
vcentre centre vss  dc 0
bsigp   sigp   vss  v = {vincm} + (1 - v(mode))*v(ramp) + v(mode)*(v(centre) + v(fine) + v(one) + v(zero))
bsign   sign   vss  v = {vincm} - (1 - v(mode))*v(ramp) - v(mode)*(v(centre) + v(fine) + v(one) + v(zero))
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
.tran 50p {10n + 161/fclk}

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
let tf161  = -1
meas tran tf161 when v(clk)=$&vh fall=161
if t1 < 0 or t2 < t1 or tf1 < t1 or tf161 < t1
  echo error: clock edges not found
  quit 1
end
let period = t2 - t1

* q may sit a few hundred uV below vss, so the presets lie far below it.
let qfirst = -1e3
meas tran qfirst find v(q) at=$&tf1
let qlast  = -1e3
meas tran qlast find v(q) at=$&tf161
if qfirst < -1 or qlast < -1
  echo error: q not found at the decisions
  quit 1
end
if qfirst > vh or qlast < vh
  echo error: no transition within -40 to +40 mV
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

* ------------------------------------------------------------------------------
* Offset after each previous decision
* ------------------------------------------------------------------------------
* let makes vectors in the plot of its run, so values pass to the second
* run as variables.

let centre = offset_mv/2000
let tstop  = time[length(time)-1]
set centre = "$&centre"
set tone   = "$&t1"
set period = "$&period"
set tstop  = "$&tstop"
alter vmode dc = 1
alter vcentre dc = $centre
tran 50p $tstop

let vh      = v(vdd)[0]/2
let vdiff   = v(inp) - v(inn)
let after   = 0*vector(2)
let found   = 0*vector(2)
let last    = 0*vector(2)
let k = 2
while k le 160
  let kind   = (k - 4*floor(k/4))/2
  let tedge  = $tone + (k - 1)*$period
  let tfall  = tedge + $period/2
  let qend   = -1e3
  meas tran qend find v(q) at=$&tfall
  let vtest  = 1
  meas tran vtest find vdiff at=$&tedge
  if qend < -1 or vtest > 0.5
    echo error: test decision $&k not found
    quit 1
  end
  if found[kind] = 0 and qend > vh and last[kind] ne 0
    let after[kind] = (vtest + last[kind])/2
    let found[kind] = 1
  end
  if qend < vh
    let last[kind] = vtest
  end
  let k = k + 2
end
if found[0] = 0 or found[1] = 0
  echo error: no transition within the fine ramp
  quit 1
end
let offset_after_one_mv  = 1e3*after[1]
let offset_after_zero_mv = 1e3*after[0]
let memory_mv            = offset_after_one_mv - offset_after_zero_mv
print offset_after_one_mv offset_after_zero_mv memory_mv
.endc

.end
