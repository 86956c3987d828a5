Ratio, output resistance and headroom of the extracted NMOS mirror
* ============================================================================
*  mirror_n.sp  Ratio and output resistance of yc_mirror_n
* ============================================================================

* No CASC value saturates both reference devices at ss_hot, where V(IN) is
* below their two Vdsat together; 0.50 V splits the shortfall between them.
.param vcasc = 0.50
.param vout = 0.60

Xmirror in out casc 0 0 yc_mirror_n

Vdd        vdd        0          dc {vdd}
Iref       vdd        reference  dc 10u
Vreference reference  in         dc 0
Vcasc      casc       0          dc {vcasc}
Vout       out        0          dc {vout} ac 1

* ----------------------------------------------------------------------------
*  Ratio at the operating point
* ----------------------------------------------------------------------------

.control
set num_threads = 1
set numdgt = 8
let ratio = 5

op
let iin_ua = i(vreference) * 1e6
let iout_ua = -i(vout) * 1e6
let ratio_err_pct = (iout_ua / iin_ua / ratio - 1) * 100
let in_v = v(in)
let casc_v = v(casc)
let out_v = v(out)
print iin_ua iout_ua ratio_err_pct in_v casc_v out_v

* drain-source margins, read by bench/mirror_post.tcl
show n : vds vdss

* ----------------------------------------------------------------------------
*  Output resistance
* ----------------------------------------------------------------------------
* At 1 Hz the junction capacitance is six decades below the output
* conductance, so the real part is the DC value.

ac lin 1 1 1
let rout_mohm = 1 / real(-i(vout)) / 1e6
print rout_mohm
.endc

.end
