* ============================================================================
* summer_op.sp   set-point transfer of gwalt_summer
* ============================================================================
.include ../../build/header/tt.spice
.include ../../build/header/law.spice
.include ../../circuits/gwalt_opamp.spice
.include ../../circuits/gwalt_sumbias.spice
.include ../../circuits/gwalt_sumnet.spice
.include ../../circuits/gwalt_summer.spice
.temp 27

* ----------------------------------------------------------------------------
* sources
* ----------------------------------------------------------------------------
vavdd  avdd   0     1.8
* the fitted tt readings of gwalt/law.json
vrefn  vrefn  0     {vrefn_tt}
* vrefp is referred to avdd, so an avdd step holds the reading
vsgp   avdd   vrefp {vsgp_tt}
vbgsrc vbgsrc 0     1.2
rbg    vbgsrc vbg   1k
ibsum  ibias_sum 0  1u

vcode4 code4  0     1.8
vcode3 code3  0     0
vcode2 code2  0     0
vcode1 code1  0     0
vcode0 code0  0     0

* ----------------------------------------------------------------------------
* summer and loads
* ----------------------------------------------------------------------------
xsummer avdd 0 vbg vrefn vrefp code4 code3 code2 code1 code0 vset mon_refn mon_refp
+ ibias_sum gwalt_summer
cmonn mon_refn 0 22p
cmonp mon_refp 0 22p
* regulator input gate
cvset vset 0 50f

.control
set num_threads=1
let codes = 32
let vcode = vector(32)
let k = 0

* operating point at code 16
op
let tmp = v(vset)
set vset16 = "$&tmp"
let tmp = -i(vavdd) * 1e6
set isupply = "$&tmp"
let tmp = v(xsummer.ib_sum)
set vib = "$&tmp"

* reference slopes
dc vrefn 0.83 0.93 0.05
let tmp = (v(vset)[2] - v(vset)[0]) / 0.10
set dn = "$&tmp"
dc vsgp 0.92 1.02 0.05
let tmp = (v(vset)[2] - v(vset)[0]) / 0.10
set dp = "$&tmp"
dc vavdd 1.70 1.90 0.10
let tmp = (v(vset)[2] - v(vset)[0]) / 0.20
set da = "$&tmp"

* code sweep
setplot const
while k < 32
  let rest = k
  let b4 = floor(rest / 16)
  let rest = rest - 16 * b4
  let b3 = floor(rest / 8)
  let rest = rest - 8 * b3
  let b2 = floor(rest / 4)
  let rest = rest - 4 * b2
  let b1 = floor(rest / 2)
  let b0 = rest - 2 * b1
  alter vcode4 = $&b4 * 1.8
  alter vcode3 = $&b3 * 1.8
  alter vcode2 = $&b2 * 1.8
  alter vcode1 = $&b1 * 1.8
  alter vcode0 = $&b0 * 1.8
  op
  let tmp = v(vset)
  set tv = "$&tmp"
  setplot const
  let vcode[k] = $tv
  let k = k + 1
end
let lsb = 1000 * (vcode[31] - vcode[0]) / 31
let steps = 1000 * (vcode[1,31] - vcode[0,30])
let step_min = minimum(steps)
let step_max = maximum(steps)

echo "RESULT vset_code16_v    $vset16"
echo "RESULT dvset_dvrefn     $dn"
echo "RESULT dvset_dvsgp      $dp"
echo "RESULT dvset_davdd      $da"
echo "RESULT lsb_mv           $&lsb"
echo "RESULT step_min_mv      $&step_min"
echo "RESULT step_max_mv      $&step_max"
echo "RESULT isupply_ua       $isupply"
echo "RESULT vibias_sum_v     $vib"
.endc
.end
