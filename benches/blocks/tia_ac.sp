* ============================================================================
* tia_ac.sp   TIA core transimpedance at 0, 27 and 70 C, rail held at V0
* ============================================================================
* Run by `make tia-temp`: benches.block_runner puts the process header in place of
* the tt one below. The rail is held at V0 = 1.35 V through 2 ohm so that
* only the TIA's own temperature drift shows; in the channel the rail also
* follows the references' drift.
.include ../../build/header/tt.spice
.include ../../circuits/gwalt_tia.spice
.include ../../circuits/gwalt_core.spice

vrail  rail 0 1.35
rrail  rail vrail 2
iphoto vrail anode dc 0 ac 1
cphoto vrail anode 200f
rphoto anode in 50
xcore  vrail 0 in out ref gwalt_core
xlaout out 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xlaref ref 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

.control
set num_threads=1
foreach t 0 27 70
  option temp=$t
  ac dec 50 1meg 5g
  let ztdb = db(v(out) - v(ref))
  meas ac zmid find ztdb at=10meg
  meas ac zpeak max ztdb
  let target = zmid - 3
  meas ac fbw when ztdb=$&target fall=last
  let bw_mhz = fbw / 1e6
  let peaking = zpeak - zmid
  echo "T $t C   zt_dbohm $&zmid   bw_mhz $&bw_mhz   peaking_db $&peaking"
  destroy all
end
.endc
.end
