comparator_delay : decision time, hold and reset level of the comparator
* ==============================================================================
* comparator_delay.sp : decision time, SR latch hold and reset level
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and clock
* ------------------------------------------------------------------------------
* The clock stays low for 64 ns, the reset between conversions, and then
* runs 20 decisions with 7 ns resets between them. A kit buffer drives the
* clk pin as the logic does in the converter, with its own sharper edges.

vsup    vdd   0     {vdd}
vgnd    vss   0     0
vclk    clksrc vss  pulse(0 {vdd} 64n 100p 100p {0.5/fclk-100p} {1/fclk})

* The logic's cells sit on a supply of their own, so that vsup carries the
* comparator alone. vclkpin measures the current into the clk pin.
*
* The flow may place a buf_2 or a buf_6 on cmp_clk, so both are here and
* clock_drive (2 or 6) picks the one that reaches the pin. The other drives
* an open.
.param clock_drive = 2
vlogic  vlog  0     {vdd}
xbclk2  clksrc vss vss vlog vlog clk2 sky130_fd_sc_hd__buf_2
xbclk6  clksrc vss vss vlog vlog clk6 sky130_fd_sc_hd__buf_6
rpick2  clk2  clkout {clock_drive == 2 ? 1m : 1t}
rpick6  clk6  clkout {clock_drive == 6 ? 1m : 1t}
vclkpin clkout clk  0

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
* The difference changes sign every cycle, so every decision flips q.
* Decisions 1 to 13 are at 1 mV, and 13 to 20 step through 1 to 200 mV for
* the delay fit. The sources switch 0.2 ns after each falling clock edge.

vsigp sigp vss pwl(
+ 0 {vincm+0.5m}
+ {64n+0.5/fclk+0.2n} {vincm+0.5m}
+ {64n+0.5/fclk+0.3n} {vincm-0.5m}
+ {64n+1.5/fclk+0.2n} {vincm-0.5m}
+ {64n+1.5/fclk+0.3n} {vincm+0.5m}
+ {64n+2.5/fclk+0.2n} {vincm+0.5m}
+ {64n+2.5/fclk+0.3n} {vincm-0.5m}
+ {64n+3.5/fclk+0.2n} {vincm-0.5m}
+ {64n+3.5/fclk+0.3n} {vincm+0.5m}
+ {64n+4.5/fclk+0.2n} {vincm+0.5m}
+ {64n+4.5/fclk+0.3n} {vincm-0.5m}
+ {64n+5.5/fclk+0.2n} {vincm-0.5m}
+ {64n+5.5/fclk+0.3n} {vincm+0.5m}
+ {64n+6.5/fclk+0.2n} {vincm+0.5m}
+ {64n+6.5/fclk+0.3n} {vincm-0.5m}
+ {64n+7.5/fclk+0.2n} {vincm-0.5m}
+ {64n+7.5/fclk+0.3n} {vincm+0.5m}
+ {64n+8.5/fclk+0.2n} {vincm+0.5m}
+ {64n+8.5/fclk+0.3n} {vincm-0.5m}
+ {64n+9.5/fclk+0.2n} {vincm-0.5m}
+ {64n+9.5/fclk+0.3n} {vincm+0.5m}
+ {64n+10.5/fclk+0.2n} {vincm+0.5m}
+ {64n+10.5/fclk+0.3n} {vincm-0.5m}
+ {64n+11.5/fclk+0.2n} {vincm-0.5m}
+ {64n+11.5/fclk+0.3n} {vincm+0.5m}
+ {64n+12.5/fclk+0.2n} {vincm+0.5m}
+ {64n+12.5/fclk+0.3n} {vincm-1.0m}
+ {64n+13.5/fclk+0.2n} {vincm-1.0m}
+ {64n+13.5/fclk+0.3n} {vincm+2.5m}
+ {64n+14.5/fclk+0.2n} {vincm+2.5m}
+ {64n+14.5/fclk+0.3n} {vincm-5.0m}
+ {64n+15.5/fclk+0.2n} {vincm-5.0m}
+ {64n+15.5/fclk+0.3n} {vincm+10.0m}
+ {64n+16.5/fclk+0.2n} {vincm+10.0m}
+ {64n+16.5/fclk+0.3n} {vincm-25.0m}
+ {64n+17.5/fclk+0.2n} {vincm-25.0m}
+ {64n+17.5/fclk+0.3n} {vincm+50.0m}
+ {64n+18.5/fclk+0.2n} {vincm+50.0m}
+ {64n+18.5/fclk+0.3n} {vincm-100.0m}
+ )

vsign sign vss pwl(
+ 0 {vincm-0.5m}
+ {64n+0.5/fclk+0.2n} {vincm-0.5m}
+ {64n+0.5/fclk+0.3n} {vincm+0.5m}
+ {64n+1.5/fclk+0.2n} {vincm+0.5m}
+ {64n+1.5/fclk+0.3n} {vincm-0.5m}
+ {64n+2.5/fclk+0.2n} {vincm-0.5m}
+ {64n+2.5/fclk+0.3n} {vincm+0.5m}
+ {64n+3.5/fclk+0.2n} {vincm+0.5m}
+ {64n+3.5/fclk+0.3n} {vincm-0.5m}
+ {64n+4.5/fclk+0.2n} {vincm-0.5m}
+ {64n+4.5/fclk+0.3n} {vincm+0.5m}
+ {64n+5.5/fclk+0.2n} {vincm+0.5m}
+ {64n+5.5/fclk+0.3n} {vincm-0.5m}
+ {64n+6.5/fclk+0.2n} {vincm-0.5m}
+ {64n+6.5/fclk+0.3n} {vincm+0.5m}
+ {64n+7.5/fclk+0.2n} {vincm+0.5m}
+ {64n+7.5/fclk+0.3n} {vincm-0.5m}
+ {64n+8.5/fclk+0.2n} {vincm-0.5m}
+ {64n+8.5/fclk+0.3n} {vincm+0.5m}
+ {64n+9.5/fclk+0.2n} {vincm+0.5m}
+ {64n+9.5/fclk+0.3n} {vincm-0.5m}
+ {64n+10.5/fclk+0.2n} {vincm-0.5m}
+ {64n+10.5/fclk+0.3n} {vincm+0.5m}
+ {64n+11.5/fclk+0.2n} {vincm+0.5m}
+ {64n+11.5/fclk+0.3n} {vincm-0.5m}
+ {64n+12.5/fclk+0.2n} {vincm-0.5m}
+ {64n+12.5/fclk+0.3n} {vincm+1.0m}
+ {64n+13.5/fclk+0.2n} {vincm+1.0m}
+ {64n+13.5/fclk+0.3n} {vincm-2.5m}
+ {64n+14.5/fclk+0.2n} {vincm-2.5m}
+ {64n+14.5/fclk+0.3n} {vincm+5.0m}
+ {64n+15.5/fclk+0.2n} {vincm+5.0m}
+ {64n+15.5/fclk+0.3n} {vincm-10.0m}
+ {64n+16.5/fclk+0.2n} {vincm-10.0m}
+ {64n+16.5/fclk+0.3n} {vincm+25.0m}
+ {64n+17.5/fclk+0.2n} {vincm+25.0m}
+ {64n+17.5/fclk+0.3n} {vincm-50.0m}
+ {64n+18.5/fclk+0.2n} {vincm-50.0m}
+ {64n+18.5/fclk+0.3n} {vincm+100.0m}
+ )

rinp    sigp  inp   100
rinn    sign  inn   100
* stand-in for the held DAC array, one side each
cdacp   inp   vss   4.7p
cdacn   inn   vss   4.7p

* ------------------------------------------------------------------------------
* Comparator and load
* ------------------------------------------------------------------------------
* The SR latch starts with q low, so that the first decision also flips it.

xdut    inp   inn   clk   q     qb    vdd   vss   comparator

* q is the cmp net: one kit buf_2 input of the logic and 3.2 fF, the worst
* routed wire. qb leaves the cell for nothing, so it carries no load here and
* the 1.79 fF from the rst track in the extraction acts on it in full.
xbq     q     vss   vss   vlog  vlog  qlogic sky130_fd_sc_hd__buf_2
cwire   q     vss   3.2f
.ic v(q)=0 v(qb)={vdd}

* A 5 ps step resolves the coupled spikes that the device voltage scan
* looks for. At 20 ps their peaks read about 15 mV low at ff.
.tran 5p {64n+20/fclk}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(clk) v(q) v(qb) v(inp) v(inn) v(vdd) v(vss) i(vsup) i(vclkpin)
+ v(xdut.clki) v(xdut.clkb) v(xdut.clkd) v(xdut.rst) v(xdut.rstm) v(xdut.fp) v(xdut.fn)
+ v(xdut.tail1) v(xdut.outp) v(xdut.outn) v(xdut.tail2) v(xdut.head)
+ v(xdut.keep) v(xdut.keepn) v(xdut.setb) v(xdut.setm) v(xdut.rstb)
+ v(xdut.rstn) v(xdut.qm) v(xdut.qbm)
+ v(xdut.seti) v(xdut.rsti)
run

* every comparator node, for the device voltage scan
wrdata nodes.txt v(clk) v(q) v(qb) v(inp) v(inn) v(vdd) v(vss)
+ v(xdut.clki) v(xdut.clkb) v(xdut.clkd) v(xdut.rst) v(xdut.rstm) v(xdut.fp) v(xdut.fn)
+ v(xdut.tail1) v(xdut.outp) v(xdut.outn) v(xdut.tail2) v(xdut.head)
+ v(xdut.keep) v(xdut.keepn) v(xdut.setb) v(xdut.setm) v(xdut.rstb)
+ v(xdut.rstn) v(xdut.qm) v(xdut.qbm)
+ v(xdut.seti) v(xdut.rsti)

* ------------------------------------------------------------------------------
* Expected decisions
* ------------------------------------------------------------------------------

let vsupply = v(vdd)[0]
let vh      = vsupply/2
let vmove   = 0.1*vsupply
let tstop   = time[length(time)-1]
let index   = vector(20)
let signs   = 1 - 2*(index - 2*floor(index/2))
compose mags  values 1 1 1 1 1 1 1 1 1 1 1 1 1 2 5 10 20 50 100 200
if length(signs) ne 20 or length(mags) ne 20
  echo error: decision table
  quit 1
end
let qmin2   = (v(q) + v(qb) - abs(v(q) - v(qb)))/2

* ------------------------------------------------------------------------------
* Each decision and the reset before it
* ------------------------------------------------------------------------------
* A failed meas keeps its old value, so every result is preset to a value
* that the checks reject.

let delay    = vector(20)
let bad      = 0
let missed   = 0
let wrong    = 0
let holderr  = 0
let level    = 0
let tbegin   = 1e-9
let k = 1
while k le 20
  let tr = -1
  meas tran tr when v(clk)=$&vh rise=$&k
  let tf = -1
  meas tran tf when v(clk)=$&vh fall=$&k
  if tr lt tbegin or tf lt tr
    let bad = bad + 1
    let tr = tbegin
    let tf = tbegin
  end

  * reset level at the end of the reset before this decision
  let tlevel = tr - 0.15e-9
  let vp = -10
  meas tran vp find v(xdut.outp) at=$&tlevel
  let vn = -10
  meas tran vn find v(xdut.outn) at=$&tlevel
  let dev = abs(vp - vh)
  if abs(vn - vh) gt dev
    let dev = abs(vn - vh)
  end
  if dev gt level
    let level = dev
  end

  * SR latch hold over the reset before this decision
  let qmax = 1e3
  meas tran qmax max v(q) from=$&tbegin to=$&tr
  let qmin = -1e3
  meas tran qmin min v(q) from=$&tbegin to=$&tr
  let qbmax = 1e3
  meas tran qbmax max v(qb) from=$&tbegin to=$&tr
  let qbmin = -1e3
  meas tran qbmin min v(qb) from=$&tbegin to=$&tr
  let both = 1e3
  meas tran both max qmin2 from=$&tbegin to=$&tr
  if qmax - qmin gt vmove or qbmax - qbmin gt vmove or both gt vh
    let holderr = holderr + 1
  end

  * decision time, clk pin to q crossing vdd/2 either way
  * The logic reads q, so q is timed for both polarities and qb is not. A
  * crossing that is missing or comes after the falling edge is no decision,
  * and so is a wrong one: each counts as the whole high phase.
  let tq = -1
  meas tran tq when v(q)=$&vh td=$&tr cross=1
  if tq le tr or tq ge tf
    let tq = tf
    let missed = missed + 1
  end
  let delay[k-1] = tq - tr

  * decision held at the falling edge
  let qend = -1
  meas tran qend find v(q) at=$&tf
  if (qend gt vh) ne (signs[k-1] gt 0)
    let wrong = wrong + 1
    let delay[k-1] = tf - tr
  end

  let tbegin = tf
  let k = k + 1
end

* last reset, to the end of the run
let qmax = 1e3
meas tran qmax max v(q) from=$&tbegin to=$&tstop
let qmin = -1e3
meas tran qmin min v(q) from=$&tbegin to=$&tstop
let qbmax = 1e3
meas tran qbmax max v(qb) from=$&tbegin to=$&tstop
let qbmin = -1e3
meas tran qbmin min v(qb) from=$&tbegin to=$&tstop
let both = 1e3
meas tran both max qmin2 from=$&tbegin to=$&tstop
if qmax - qmin gt vmove or qbmax - qbmin gt vmove or both gt vh
  let holderr = holderr + 1
end

* ------------------------------------------------------------------------------
* Energy over decisions 2 to 11
* ------------------------------------------------------------------------------
* The clock cell has a supply of its own, so only the charge that it drives
* into the clk pin is counted, while the pin current is positive. What flows
* back out goes to ground.

let tr2 = -1
meas tran tr2 when v(clk)=$&vh rise=2
let tr12 = -1
meas tran tr12 when v(clk)=$&vh rise=12
let charge = 1
meas tran charge integ i(vsup) from=$&tr2 to=$&tr12
let iclkin = (i(vclkpin) + abs(i(vclkpin)))/2
let clkcharge = -1
meas tran clkcharge integ iclkin from=$&tr2 to=$&tr12
if tr2 lt 0 or tr12 lt tr2 or charge gt 0 or clkcharge le 0
  let bad = bad + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* A clock edge or supply charge that cannot be found leaves every figure
* unprinted, so the rows fail.

if bad gt 0
  echo error: $&bad clock edges or charge measures not found
else
  let decision_ns = 1e9*vecmax(delay[0,12])
  print decision_ns
  let delay_1mv_ns   = 1e9*delay[12]
  let delay_2mv_ns   = 1e9*delay[13]
  let delay_5mv_ns   = 1e9*delay[14]
  let delay_10mv_ns  = 1e9*delay[15]
  let delay_20mv_ns  = 1e9*delay[16]
  let delay_50mv_ns  = 1e9*delay[17]
  let delay_100mv_ns = 1e9*delay[18]
  let delay_200mv_ns = 1e9*delay[19]
  print delay_1mv_ns delay_2mv_ns delay_5mv_ns delay_10mv_ns
  print delay_20mv_ns delay_50mv_ns delay_100mv_ns delay_200mv_ns
  let energy_vdd_pj = -1e12*charge*vsupply/10
  let energy_clk_pj = 1e12*clkcharge*vsupply/10
  let energy_pj     = energy_vdd_pj + energy_clk_pj
  print energy_pj energy_vdd_pj energy_clk_pj
  * ten decisions a conversion of 14 clock cycles
  let period   = (tr12 - tr2)/10
  let power_uw = 1e6*1e-12*energy_pj*10/(14*period)
  print power_uw
end
let hold_errors      = holderr
let reset_level_mv   = 1e3*level
let missed_decisions = missed
let wrong_decisions  = wrong
print hold_errors reset_level_mv missed_decisions wrong_decisions
.endc

.end
