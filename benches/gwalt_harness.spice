* ============================================================================
* gwalt_harness.spice   GWALT channel in its receiver surroundings
* ============================================================================

.subckt gwalt_harness supply dsupply avdd anode out ref
+ mon_refn mon_refp mon_rail mon_avdd
+ bit4=1 bit3=0 bit2=0 bit1=0 bit0=0 release=1u edge=2u

* supplies through bond wire, pad and grid
rsupply  supply  avdd 2
rdsupply dsupply dvdd 2

* receiver bandgap
vbandgap bandgap 0 1.2
rbandgap bandgap vbg 1k

* trim code from the tester
vtrim4 drive4 0 {bit4*dvdd}
vtrim3 drive3 0 {bit3*dvdd}
vtrim2 drive2 0 {bit2*dvdd}
vtrim1 drive1 0 {bit1*dvdd}
vtrim0 drive0 0 {bit0*dvdd}
rtrim4 drive4 trim4 1k
rtrim3 drive3 trim3 1k
rtrim2 drive2 trim2 1k
rtrim1 drive1 trim1 1k
rtrim0 drive0 trim0 1k

* reset release and one clock edge from the tester
* TRIM_LOAD stays low, so the register loads TRIM on the first edge only.
vrst_n    drive_rst_n    0 pwl(0 0 {release} 0 {release+2n} {dvdd})
vclk      drive_clk      0 pwl(0 0 {edge} 0 {edge+2n} {dvdd})
vtrim_load drive_trim_load 0 0
rrst_n     drive_rst_n     rst_n     1k
rclk       drive_clk       clk       1k
rtrim_load drive_trim_load trim_load 1k

* photodiode, 200 fF with its cathode on the supply, through 50 ohm
* The photocurrent source belongs to the deck, between supply and anode.
cphoto supply anode 200f
rphoto anode in 50

* limiting amplifier inputs
xlaout out 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xlaref ref 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* tester lines on the monitor pins
cmon_refn mon_refn 0 22p
cmon_refp mon_refp 0 22p
cmon_rail mon_rail 0 22p
cmon_avdd mon_avdd 0 22p

xtop avdd 0 dvdd 0 vbg in out ref clk rst_n trim_load trim4 trim3 trim2 trim1 trim0
+ mon_refn mon_refp mon_rail mon_avdd gwalt_top

.ends gwalt_harness
