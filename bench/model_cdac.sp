model_cdac : capacitance of each bit of both arrays
* ==============================================================================
* model_cdac.sp : capacitance of each bit of both arrays, one draw
* ==============================================================================

* ------------------------------------------------------------------------------
* Arrays
* ------------------------------------------------------------------------------
* Both top plates take 1 V AC and every bottom plate returns to ground
* through its own 0 V source, so each source carries its bit's current alone.

vtop    top    0    dc 0 ac 1

xcdacp  top bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpdum cdac
xcdacn  top bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bndum cdac

vbp8    bp8    0    0
vbp7    bp7    0    0
vbp6    bp6    0    0
vbp5    bp5    0    0
vbp4    bp4    0    0
vbp3    bp3    0    0
vbp2    bp2    0    0
vbp1    bp1    0    0
vbp0    bp0    0    0
vbpdum  bpdum  0    0
vbn8    bn8    0    0
vbn7    bn7    0    0
vbn6    bn6    0    0
vbn5    bn5    0    0
vbn4    bn4    0    0
vbn3    bn3    0    0
vbn2    bn2    0    0
vbn1    bn1    0    0
vbn0    bn0    0    0
vbndum  bndum  0    0

.ac lin 1 1meg 1meg

.control
set num_threads=1
run
let scale = 1e15/(2*pi*1e6)
let cap_p8_ff   = scale*mag(i(vbp8))
let cap_p7_ff   = scale*mag(i(vbp7))
let cap_p6_ff   = scale*mag(i(vbp6))
let cap_p5_ff   = scale*mag(i(vbp5))
let cap_p4_ff   = scale*mag(i(vbp4))
let cap_p3_ff   = scale*mag(i(vbp3))
let cap_p2_ff   = scale*mag(i(vbp2))
let cap_p1_ff   = scale*mag(i(vbp1))
let cap_p0_ff   = scale*mag(i(vbp0))
let cap_pdum_ff = scale*mag(i(vbpdum))
let cap_n8_ff   = scale*mag(i(vbn8))
let cap_n7_ff   = scale*mag(i(vbn7))
let cap_n6_ff   = scale*mag(i(vbn6))
let cap_n5_ff   = scale*mag(i(vbn5))
let cap_n4_ff   = scale*mag(i(vbn4))
let cap_n3_ff   = scale*mag(i(vbn3))
let cap_n2_ff   = scale*mag(i(vbn2))
let cap_n1_ff   = scale*mag(i(vbn1))
let cap_n0_ff   = scale*mag(i(vbn0))
let cap_ndum_ff = scale*mag(i(vbndum))
print cap_p8_ff cap_p7_ff cap_p6_ff cap_p5_ff cap_p4_ff
print cap_p3_ff cap_p2_ff cap_p1_ff cap_p0_ff cap_pdum_ff
print cap_n8_ff cap_n7_ff cap_n6_ff cap_n5_ff cap_n4_ff
print cap_n3_ff cap_n2_ff cap_n1_ff cap_n0_ff cap_ndum_ff
.endc

.end
