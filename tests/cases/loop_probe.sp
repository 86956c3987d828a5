* loop_probe.sp  Differential output probe against an exact loop break

* ----------------------------------------------------------------------------
*  Toy loop: transconductor, one pole, inverting buffer with output resistance
* ----------------------------------------------------------------------------
* cp and cn control the transconductors.  Copy a ties them to its inputs and
* is probed at its outputs; copy b drives them from test sources, which is an
* exact break because the control draws no current.

.subckt toy cp cn inp inn bp bn ap an
Gp  xp 0  cp cn 1m
R1p xp 0  1meg
C1p xp 0  1p
Gn  xn 0  cn cp 1m
R1n xn 0  1meg
C1n xn 0  1p
Ep  yp 0  xp 0 -1
Rop yp ap 2k
En  yn 0  xn 0 -1
Ron yn an 2k
CLp bp 0  2p
CLn bn 0  2p
Cfp bp inn 0.2p
Cfn bn inp 0.2p
Csp inn 0 0.8p
Csn inp 0 0.8p
Rdp inn 0 1e12
Rdn inp 0 1e12
.ends

Xa   inpa inna inpa inna bpa bna apa ana toy
Vip  bpa  apa  dc 0 ac 0
Vin  bna  ana  dc 0 ac 0
Iip  0    bpa  dc 0 ac 0
Iin  0    bna  dc 0 ac 0

Xb   cpb  cnb  inpb innb bpb bnb bpb bnb toy
Vtp  cpb  0    dc 0 ac 0.5
Vtn  cnb  0    dc 0 ac -0.5

.control
set num_threads = 1

* voltage injection, then current injection, differential
alter vip ac = 0.5
alter vin ac = -0.5
ac dec 40 1k 10g
let vb = v(bpa) - v(bna)
let tv = (1 - vb) / vb
let exact = -(v(inpb) - v(innb))
alter vip ac = 0
alter vin ac = 0
alter iip ac = 0.5
alter iin ac = -0.5
ac dec 40 1k 10g
let ib = -(i(vip) - i(vin))
let ti = -ib / (ib + 1)
let probe = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)

let probe_db = db(probe)
let probe_deg = 180 / pi * cph(probe)
let exact_db = db(ac1.exact)
let exact_deg = 180 / pi * cph(ac1.exact)
meas ac probe_fc when probe_db = 0 fall = 1
meas ac probe_ph find probe_deg at = probe_fc
meas ac exact_fc when exact_db = 0 fall = 1
meas ac exact_ph find exact_deg at = exact_fc
let probe_pm = 180 + probe_ph
let exact_pm = 180 + exact_ph
print probe_pm exact_pm probe_fc exact_fc
.endc

.end
