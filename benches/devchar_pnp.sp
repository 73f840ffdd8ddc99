* ==============================================================================
* devchar_pnp.sp    pnpMPA V_EB as the junction reference biases it
* ==============================================================================
* The emitter is on vdd, the collector is the substrate and the base is sunk
* by 5 nA, as in the core. V_EB is found from -20 C to 70 C in 15 C steps
* and fitted by least squares, whose 0 K intercept and slope are printed.

* ------------------------------------------------------------------------------
* Device
* ------------------------------------------------------------------------------
Vemitter e        0      1.2
Ibase    b        0      5n
XQ       0        b      e      pnpMPA a=2p p=6u ac=13.33p pc=14.64u

* ------------------------------------------------------------------------------
* Sweep and fit
* ------------------------------------------------------------------------------
.control
setplot const
let tk  = vector(7)
let veb = vector(7)
let k = 0
foreach celsius -20 -5 10 25 40 55 70
  set temp = $celsius
  op
  let const.veb[const.k] = v(e) - v(b)
  let const.tk[const.k] = $celsius + 273.15
  let const.k = const.k + 1
end
setplot const
let tm = mean(tk)
let vm = mean(veb)
let slope = mean((tk - tm)*(veb - vm))/mean((tk - tm)*(tk - tm))
let veb0 = vm - slope*tm
let slope_mv_per_k = 1000*slope
let veb_m20 = veb[0]
let veb_25 = veb[3]
let veb_70 = veb[6]
echo "veb0_v = $&veb0"
echo "veb_slope_mv_per_k = $&slope_mv_per_k"
echo "veb_m20_v = $&veb_m20"
echo "veb_25_v = $&veb_25"
echo "veb_70_v = $&veb_70"
.endc

.end
