* ============================================================================
* ldo_loop.sp   regulator loop gain and phase margin
* ============================================================================
.include ../../build/header/tt.spice
.include ../../circuits/gwalt_tia.spice
.include ../../circuits/gwalt_ldo.spice

.param supply=1.8 setpoint=0.675
.param vac=1 iac=0
.temp 27

* ----------------------------------------------------------------------------
* supply, set point and bias
* ----------------------------------------------------------------------------
vavdd  avdd   0      {supply}
vsetsrc vsetin 0     {setpoint}
rset   vsetin vset   200k
cset   vset   0      8p
ibias  ibias  0      1u

* ----------------------------------------------------------------------------
* loops
* ----------------------------------------------------------------------------
* Each regulator is opened between its rail (pass device, decap, load) and
* vfb (divider) by a series voltage and a shunt current injection.

* TIA pair as load
xldo_core avdd 0 vset vrail_core vfb_core mon_core ibias gwalt_ldo
vinj_core vfb_core vrail_core dc 0 ac {vac}
iinj_core 0 vrail_core dc 0 ac {iac}
cmon_core mon_core 0 22p
xtia1 vrail_core 0 in1 out1 gwalt_tia
xtia2 vrail_core 0 in2 out2 gwalt_tia
cin1  in1 0 200f
cin2  in2 0 200f

* 6 mA resistive load
xldo_heavy avdd 0 vset vrail_heavy vfb_heavy mon_heavy ibias gwalt_ldo
vinj_heavy vfb_heavy vrail_heavy dc 0 ac {vac}
iinj_heavy 0 vrail_heavy dc 0 ac {iac}
cmon_heavy mon_heavy 0 22p
rload_heavy vrail_heavy 0 220

* 0.5 mA resistive load
xldo_light avdd 0 vset vrail_light vfb_light mon_light ibias gwalt_ldo
vinj_light vfb_light vrail_light dc 0 ac {vac}
iinj_light 0 vrail_light dc 0 ac {iac}
cmon_light mon_light 0 22p
rload_light vrail_light 0 2.7k

.control
set num_threads=1
op
let rail_core_v  = v(vrail_core)
let rail_heavy_v = v(vrail_heavy)
let rail_light_v = v(vrail_light)
let gate_core_v  = v(xldo_core.gate)
let gate_heavy_v = v(xldo_heavy.gate)
let gate_light_v = v(xldo_light.gate)
echo "rail_core_v = $&rail_core_v"
echo "rail_heavy_v = $&rail_heavy_v"
echo "rail_light_v = $&rail_light_v"
echo "gate_core_v = $&gate_core_v"
echo "gate_heavy_v = $&gate_heavy_v"
echo "gate_light_v = $&gate_light_v"

* voltage injection, then current injection
ac dec 40 10 1g
alterparam vac=0
alterparam iac=1
reset
ac dec 40 10 1g

let pm_worst = 1000
foreach load core heavy light
  let tv = -ac1.vrail_$load / ac1.vfb_$load
  let ib = -ac2.vinj_$load#branch
  let id = ib - 1
  let ti = -id / ib
  let t = (tv * ti - 1) / (tv + ti + 2)
  let mag = db(t)
  let ph = cph(t) * 180 / pi
  let freq = real(ac1.frequency)
  let n = length(mag)

  * gain at 1 kHz
  let k = 0
  let gain = 0
  let found = 0
  while k < n
    if found eq 0
      if freq[k] ge 1e3
        let gain = mag[k]
        let found = 1
      end
    end
    let k = k + 1
  end

  * first unity-gain crossing
  let k = 0
  let fu = 0
  let pm = -999
  let found = 0
  while k < n - 1
    if found eq 0
      if mag[k] ge 0
        if mag[k+1] lt 0
          let x = -mag[k] / (mag[k+1] - mag[k])
          let fu = 10^(log10(freq[k]) + x * (log10(freq[k+1]) - log10(freq[k])))
          let pm = 180 + ph[k] + x * (ph[k+1] - ph[k])
          let found = 1
        end
      end
    end
    let k = k + 1
  end
  while pm gt 180
    let pm = pm - 360
  end
  while pm le -180
    let pm = pm + 360
  end
  if found eq 0
    echo "no unity-gain crossing for $load"
  end
  let fu_mhz = fu / 1e6
  if pm lt pm_worst
    let pm_worst = pm
  end
  echo "loop_gain_${load}_db = $&gain"
  echo "ugf_${load}_mhz = $&fu_mhz"
  echo "pm_${load}_deg = $&pm"
end
echo "pm_deg = $&pm_worst"
.endc
.end
