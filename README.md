# GWALT

GWALT is a process-compensated transimpedance amplifier for the front end of a
622 Mb/s optical receiver in SKY130, delivered as a hard macro with production
trim. Two threshold references read the die's Vthn0 and Vthp0, a summing
amplifier turns them into a rail target by the law

    delta-VDD = Ntau delta-Vthn + Ptau delta-Vthp

and a regulator makes the rail for a three-stage inverter TIA and its dark
replica. The TIA's bandwidth follows VDD minus Vth, so a rail that moves with
the thresholds holds the bandwidth across process.

```
 AVDD 1.7-1.9 V        VBG 1.20 V (receiver bandgap)     TRIM[4:0] -> gwalt_ctrl -> code[4:0]
 +-------+  vrefn  +------------------+  vset   +--------+ vrail   +---------------+
 | refn  |-------->| gwalt_summer     |--RC---->|  ldo   |---+---->|  gwalt_core   |
 +-------+         | 3 buffers        |         | FC OTA |   |     |  TIA    ------+--> OUT
 +-------+  vrefp  | summing amp      |         | pass P |<--+ vfb |  replica -----+--> REF
 | refp  |-------->| ladder on VBG    |         | decap  |         +---------------+
 +-------+         +------------------+         +--------+               ^ IN (200 fF via 50 ohm)
        MON_REFN, MON_REFP, MON_RAIL, MON_AVDD (each through 50 kohm)
```

## 1 Results

The table gives each row of the specification at tt (1.8 V, 27 C) and its
worst over the five corners, as printed by `signoff run signoff/gwalt.toml`
(run folder build/signoff/gwalt). Every whole-channel figure simulates the
drawn core (TIA and replica) extracted from its layout, with the other blocks
as schematics. signoff's own table calls such a mixed run schematic. The
model row comes from the Verilog-A model against the same transistors. Open
rows are listed in signoff/pending.

| Row | Limit | tt | Worst over the corners |
|---|---|---|---|
| Midband transimpedance | 58.5 to 61.5 dBohm | 60.06 dBohm | 58.96 dBohm (ff) |
| -3 dB bandwidth | at least 300 MHz | 416.4 MHz | 330.7 MHz (ss) |
| TIA peaking | at most 1 dB | 0.25 dB | 0.71 dB (ff) |
| Bandwidth max/min over process, compensated | at most 1.3 | 1.021 | |
| Bandwidth max/min, rail held at tt | printed | 1.493 | |
| Eye opening, PRBS7 at 622 Mb/s, 100 uA p-p | at least 60 mV | 99.5 mV | 86.5 mV (ff) |
| OUT-REF offset, mean +- 3 sigma of 30 samples | within 20 mV | -12.8 to +9.7 mV | |
| Input-referred noise to 500 MHz | at most 0.5 uA | 0.124 uA | 0.154 uA (ff) |
| Rail error after trim, mean +- 3 sigma of 30 samples | within 12 mV | -8.2 to +9.0 mV | |
| Rail error before trim, mean +- 3 sigma of 30 samples | printed | -28.8 to +33.1 mV | |
| Trim codes to the nearer end of the range | at least 1 | 11 (least of 30 samples) | |
| Trimmed bandwidth sigma/mean, 30 samples (project row) | at most 0.02 | 0.0140 | |
| Summing amplifier phase margin, least of four loops | at least 50 deg | 88.3 deg | 84.0 deg (ff), withheld at sf, open |
| Regulator phase margin | at least 50 deg | 86.0 deg | 85.8 deg (fs) |
| vrefn start-up to 1% | at most 50 us | 15.6 us | 17.9 us (ss) |
| avdd - vrefp start-up to 1% | at most 50 us | 17.7 us | 39.1 us (ss) |
| Both references within 1 mV, 30 samples (project row) | at most 50 us | 43.8 us (latest) | |
| Supply current, dark | at most 5.5 mA | 3.46 mA | |
| Model bandwidth against the transistors | at most 10% | 0.67% | 2.24% (fs) |
| Logic bench failures, unknown outputs after reset | 0 | 0, 0 | |
| Flow violations, setup and hold slack (slow and fast, 5% derate) | 0, at least 0 ns | 0, 38.615 ns, 0.244 ns | |
| AVDD drop in the trim bench (project row) | at least 5 mV | 26.9 mV | 25.2 mV (fs) |

The four crossings of process against supply, temperature and passives
(project rows) give 58.54 to 61.39 dBohm, at least 379 MHz and at most
0.48 dB of peaking. The drawn core is 7981 um2 (`signoff run
signoff/gwalt_core.toml`), with DRC and LVS clean and a dark offset of -11.6
to +13.6 mV at 3 sigma of 30 samples on its own. The summing amplifier's
margin is withheld at sf because the vrefp buffer's loop gain reads 29.8 dB
against the bench's 30 dB floor (doc/design_notes.rst, section 3.1). All five
planted faults are caught: the Rf split (zt), the reference without its kick
(ref_startup), the dropped Miller MIM (tia_peaking) and gwalt_ctrl's reversed
bit order (logic_bench and rail_error).

The law was fitted by `make fit` on the extracted core and the schematic
references (27 C, 1.8 V, typical passives): Ntau = 0.469, Ptau = 1.103,
V0 = 1.35 V and K = 0.111, with K VBG = Ntau Vthn0_tt + Ptau |Vthp0|_tt - V0.
The spread bench gives the bandwidth at the five process corners at 27 C and
1.8 V, with the rail made by the compensation and with vset held at its tt
value (same run).

| Process | Compensated bandwidth | Rail | Rail minus the law | Bandwidth, vset held |
|---|---|---|---|---|
| tt | 416.4 MHz | 1.3503 V | +0.33 mV | 416.4 MHz |
| ss | 414.7 MHz | 1.4601 V | -0.32 mV | 329.5 MHz |
| ff | 410.8 MHz | 1.2384 V | +0.98 mV | 483.8 MHz |
| sf | 419.3 MHz | 1.4647 V | -0.61 mV | 324.0 MHz |
| fs | 414.8 MHz | 1.2437 V | +1.29 mV | 482.6 MHz |

The compensation brings the ratio of the largest to the smallest bandwidth
from 1.493 to 1.021.

Under mismatch the trim bench runs the tester's sequence with gwalt_ctrl in
co-simulation. It gives, over its 30 samples at tt, the bandwidth after trim
and with vset held at half of V0, and the sigma of each reading (same run).

| Figure | Range | Mean | Sigma |
|---|---|---|---|
| Bandwidth after trim | 403.4 to 426.5 MHz | 415.8 MHz | 5.81 MHz (1.40%) |
| Bandwidth, vset held | 405.9 to 428.8 MHz | 416.5 MHz | 5.76 MHz (1.38%) |
| vrefn | 864.4 to 888.8 mV | 875.9 mV | 6.27 mV |
| avdd - vrefp | 957.5 to 982.5 mV | 973.1 mV | 5.83 mV |

The AVDD-to-rail transfer is -3.1 to -4.9 dB and the AVDD-to-(OUT - REF)
transfer -36.6 to -42.1 dB at 1 MHz and -14.3 to -15.8 dB at 50 MHz over the
five corners (`make supply`, before the last resize of gwalt_refp,
doc/design_notes.rst, section 2.6). doc/datasheet.rst gives the figures by
corner and the main curves.

## 2 Use

Two commands set up and run everything on a fresh machine with the SKY130 kit
under $PDK_ROOT:

    bash .ci/run
    make sim

`.ci/run` installs what the project uses and runs `make test`, which runs
pytest, draws the core (`make layout`), compiles gwalt_ctrl for
co-simulation (`make rtl`), runs `signoff run` on each configuration in
signoff/, and prints signoff/pending. `make plots` redraws the datasheet's
curves in doc/img/ from the last `signoff run` and a model record, and
`make model-eye`, `make model-code` and `make model-spread` make the records
that are too long for CI. `make sim` runs the whole channel at tt and prints its
figures.

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is on the pending list.

## 3 Layout of the project

The table below lists where each part lives.

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a cell: gwalt_refn, gwalt_refp, gwalt_opamp, gwalt_sumbias, gwalt_sumnet, gwalt_summer, gwalt_trimbuf, gwalt_ctrl (co-simulation view), gwalt_ldo, gwalt_tia, gwalt_core, gwalt_top |
| rtl/ | gwalt_ctrl in SystemVerilog and its d_cosim wrapper |
| tb/ | the self-checking testbench of gwalt_ctrl and its reset test |
| flow/ | the ORFS configuration and constraints of gwalt_ctrl |
| model/ | the Verilog-A model of the TIA |
| benches/ | ngspice decks of the whole channel in its harness, the register's operating-point view, block benches in benches/blocks/ |
| gwalt/ | the trim procedure, the eye measurement, the law and model fits, the network solver, the command benches and the datasheet curves |
| layout/ | the Magic script that draws gwalt_core, and the plot of its layout |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest, with test inputs in tests/cases/ |
| doc/ | the datasheet, design notes, the design review table and the curves in doc/img/ |
