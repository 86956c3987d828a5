* agg_charge.sp  AGG edge into an ideal charge amplifier

* ----------------------------------------------------------------------------
*  AGG step and the P-side unit couplings
* ----------------------------------------------------------------------------

Vagg   agg  0    pwl(0 0 1n 0 1.2n 1.2)
Cagg1  agg  sum  12.0a
Cagg4  agg  sum  7.0a
Cagg8  agg  sum  3.5a

* ----------------------------------------------------------------------------
*  Amplifier with Cf of units P9 and P10
* ----------------------------------------------------------------------------

Cf9    sum  out  98.4f
Cf10   sum  out  98.0f
Eamp   out  0    0  sum  1e7
Rleak  sum  0    1e15

.control
set num_threads = 1
tran 10p 5n
meas tran before find v(out) at=0.9n
meas tran after  find v(out) at=4n
let step_uv = abs(after - before) * 1e6
print step_uv
.endc

.end
