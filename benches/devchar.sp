* ==============================================================================
* devchar.sp    sg13_lv_pmos subthreshold V_X and eta
* ==============================================================================
* Each geometry is swept in V_SG with its body on its source and V_SD = 0.2 V.
* At each temperature the V_SG that carries 0.3 nA and 3 nA per square is
* found. eta follows from the decade between the two levels, and V_X is the
* 0 K intercept of the least-squares line of V_SG against T at each level.
* The reported V_X is the mean of the two intercepts.

* ------------------------------------------------------------------------------
* Devices
* ------------------------------------------------------------------------------
* unit: taps and generator G2 (W/L 0.25)
* gen1: generator G1 (W/L 0.1375)
* anti: anti-log and replica (W/L 0.125)
* log:  log devices (W/L 5)
Vgate    g        0      0
Vunit    dunit    0      -0.2
Vgen1    dgen1    0      -0.2
Vanti    danti    0      -0.2
Vlog     dlog     0      -0.2
Xunit    dunit    g      0      0     sg13_lv_pmos w=2u   l=8u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
Xgen1    dgen1    g      0      0     sg13_lv_pmos w=1.1u l=8u as=0.374p ad=0.374p ps=2.88u  pd=2.88u
Xanti    danti    g      0      0     sg13_lv_pmos w=2u   l=16u as=0.68p ad=0.68p  ps=4.68u  pd=4.68u
Xlog     dlog     g      0      0     sg13_lv_pmos w=5u   l=1u as=1.7p   ad=1.7p   ps=10.68u pd=10.68u

* ------------------------------------------------------------------------------
* Sweeps and fits
* ------------------------------------------------------------------------------
* A level that is not crossed leaves its vector undefined, so the lines that
* use it print no number.
.control
setplot const
let kb = 8.617333e-5
let tk = vector(3)
let tk[0] = 253.15
let tk[1] = 298.15
let tk[2] = 343.15
let vlo = vector(12)
let vhi = vector(12)
let wl = vector(4)
let wl[0] = 0.25
let wl[1] = 0.1375
let wl[2] = 0.125
let wl[3] = 5
let k = 0
foreach celsius -20 25 70
  set temp = $celsius
  dc vgate 0.2 -0.8 -0.001
  let n = 0
  foreach dev unit gen1 anti log
    let id = abs(i(v$dev))
    let ilo = 3e-10*const.wl[n]
    let ihi = 3e-9*const.wl[n]
    meas dc vsg_lo when id=ilo
    meas dc vsg_hi when id=ihi
    let const.vlo[3*n+const.k] = -vsg_lo
    let const.vhi[3*n+const.k] = -vsg_hi
    let n = n + 1
  end
  let const.k = const.k + 1
end
setplot const
let tm = mean(tk)
let sxx = 3*mean((tk-tm)*(tk-tm))
let n = 0
foreach dev unit gen1 anti log
  let yl = vector(3)
  let yh = vector(3)
  let yl[0] = vlo[3*n]
  let yl[1] = vlo[3*n+1]
  let yl[2] = vlo[3*n+2]
  let yh[0] = vhi[3*n]
  let yh[1] = vhi[3*n+1]
  let yh[2] = vhi[3*n+2]
  let vxl = mean(yl) - tm*3*mean((tk-tm)*(yl-mean(yl)))/sxx
  let vxh = mean(yh) - tm*3*mean((tk-tm)*(yh-mean(yh)))/sxx
  let vx = (vxl + vxh)/2
  let eta = (yh - yl)/(kb*tk*ln(10))
  let em20 = eta[0]
  let e25 = eta[1]
  let e70 = eta[2]
  let vsg25 = yh[1]
  echo "vx_$dev = $&vx"
  echo "vx_lo_$dev = $&vxl"
  echo "vx_hi_$dev = $&vxh"
  echo "eta_m20_$dev = $&em20"
  echo "eta_25_$dev = $&e25"
  echo "eta_70_$dev = $&e70"
  echo "vsg_25c_3na_per_sq_$dev = $&vsg25"
  let n = n + 1
end
.endc

.end
