# GWALT

GWALT is a process-compensated transimpedance amplifier for the front end of a
622 Mb/s optical receiver in SKY130, delivered as a hard macro with production
trim. Two threshold references read the die's Vthn0 and Vthp0, a summing
amplifier turns them into a rail target by the law

    delta-VDD = Ntau delta-Vthn + Ptau delta-Vthp

and a regulator makes the rail for a three-stage inverter TIA and its dark
replica. The TIA's bandwidth follows VDD minus Vth, so a rail that moves with
the thresholds holds the bandwidth across transistor process, with typical
passives; the resistor and capacitor corners are not compensated.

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
(run folder build/signoff/gwalt). Every whole-channel figure simulates all
eight analog leaf cells (gwalt_core, gwalt_refn, gwalt_refp, gwalt_ldo,
gwalt_opamp, gwalt_sumnet, gwalt_trimbuf and gwalt_sumbias) extracted from
their layouts (capacitance only). gwalt_summer and gwalt_top are netlists
that include them, and gwalt_ctrl runs as its SystemVerilog in
co-simulation. The model row comes from the Verilog-A model against the same
transistors. Parts not built yet are listed in signoff/pending.

| Row | Limit | tt | Worst over the corners |
|---|---|---|---|
| Midband transimpedance | 58.5 to 61.5 dBohm | 60.06 dBohm | 58.96 dBohm (ff) |
| -3 dB bandwidth | at least 300 MHz | 415.0 MHz | 327.1 MHz (ss) |
| TIA peaking | at most 1 dB | 0.25 dB | 0.72 dB (ff) |
| Bandwidth max/min over transistor process, typical passives, compensated | at most 1.3 | 1.011 | |
| Bandwidth max/min, rail held at tt | printed | 1.495 | |
| Eye opening, PRBS7 at 622 Mb/s, 100 uA p-p | at least 60 mV | 99.5 mV | 86.5 mV (ff) |
| OUT-REF offset, mean +- 3 sigma of 30 samples | within 20 mV | -16.6 to +16.5 mV | |
| Input-referred noise to 500 MHz | at most 0.5 uA | 0.124 uA | 0.153 uA (ff) |
| Rail error after trim, mean +- 3 sigma of 30 samples | within 12 mV | -10.2 to +10.4 mV | |
| Rail error before trim, mean +- 3 sigma of 30 samples | printed | -22.1 to +24.9 mV | |
| Trim codes to the nearer end of the range | at least 1 | 13 (least of 30 samples) | |
| Trimmed bandwidth sigma/mean, 30 samples (project row) | at most 0.02 | 0.0148 | |
| Rail step miss through the register (project row) | at most 0.5 LSB | 0.033 LSB | 0.108 LSB (sf) |
| Summing amplifier phase margin, least of four loops | at least 50 deg | 79.9 deg | 77.4 deg (ff) |
| Regulator phase margin | at least 50 deg | 85.5 deg | 85.2 deg (fs) |
| vrefn start-up to 1% | at most 50 us | 17.0 us | 19.9 us (ss) |
| avdd - vrefp start-up to 1% | at most 50 us | 17.5 us | 21.3 us (sf) |
| Both references within 1 mV, 30 samples (project row) | at most 50 us | 24.2 us (latest) | |
| Supply current, dark | at most 5.5 mA | 3.45 mA | |
| Model bandwidth against the transistors | at most 10% | 0.60% | 2.13% (fs) |
| Logic bench failures, unknown outputs after reset | 0 | 0, 0 | |
| Flow violations, setup and hold slack (slow and fast, 5% derate) | 0, at least 0 ns | 0, 38.615 ns, 0.244 ns | |
| AVDD drop in the trim bench (project row) | at least 5 mV | 26.9 mV | 25.2 mV (fs) |

The four crossings of process against supply, temperature and passives
(project rows) give 58.54 to 61.39 dBohm, at least 379.4 MHz and at most
0.48 dB of peaking. The mismatch rows drew new samples once gwalt_refp and
gwalt_sumnet were extracted, because the netlist holds more devices, so the
offset and the rail error spread differently from the figures recorded
before (doc/design_notes.rst, section 1.40). All five planted faults are caught: the Rf split (zt),
the reference drawn and netlisted without its kick (startup_n), the
dropped Miller MIM (tia_peaking) and gwalt_ctrl's reversed bit order
(logic_bench and trim_step, which it misses by about 6 LSB).

Every analog leaf cell is drawn, each by its own Magic script on the kit's
device generators, and each is checked alone: gwalt_core by `signoff run
signoff/gwalt_core.toml`, the seven others by `signoff run
signoff/gwalt_blocks.toml`. Both end SIGNOFF PASS, with DRC (KLayout and
Magic) and LVS clean. The table gives each cell's area and the project row
on the cell alone, from a short bench of the extracted cell (same runs).

| Cell | Area | Row on the cell alone | Limit | Figure |
|---|---|---|---|---|
| gwalt_core | 7981 um2 | OUT-REF offset, mean +- 3 sigma of 30 samples | within 20 mV | -11.6 to +13.6 mV |
| gwalt_refn | 19922 um2 | sigma of vrefn, 30 samples | at most 10 mV | 5.80 mV |
| gwalt_ldo | 16318 um2 | loop phase margin with the core and the decap | at least 50 deg | 84.8 deg (ff) |
| gwalt_opamp | 1822 um2 | input offset, mean +- 3 sigma of 30 samples | within 6.4 mV | -3.98 to +5.16 mV |
| gwalt_trimbuf | 46.4 um2 | output from its rail, tap tree loaded | at most 50 mV | 0.037 mV (ff) |
| gwalt_sumbias | 360.4 um2 | sink against its 1 uA | at most 5% | 2.08% (ff) |
| gwalt_refp | 45788 um2 | sigma of avdd - vrefp, 30 samples | at most 10 mV | 6.75 mV |
| gwalt_sumnet | 34101 um2 | Ntau, Ptau and K against gwalt/law.json, every corner | within 0.5% | +0.016%, -0.245%, +0.243% |
| gwalt_sumnet | | LSB against gwalt/law.json, every corner | within 1% | +0.477% (ff) |

The eight cells add up to 126,339 um2 before the macro is assembled.
gwalt_sumnet carries a planted fault, a network branch drawn one unit short, which LVS cannot see because the table, the
netlist and the drawing agree, and which sumnet_ntau catches at +6.8%.

The table below says where each figure comes from.

| Figures | Netlist |
|---|---|
| Every row of `signoff run signoff/gwalt.toml` on transistors (ac, channel, offset, noise, trim, trim step, loops, start-up, spread, crossings) | all eight analog leaf cells extracted, gwalt_summer and gwalt_top as netlists that include them |
| Model bandwidth | the Verilog-A model, fitted on the extracted core and compared with the same transistors |
| Logic bench, reset test, flow | gwalt_ctrl's SystemVerilog and its routed netlist |
| Rows on a cell alone (second table) | the cell and every drawn cell in its bench extracted |
| Reference drift (`make ref-drift-extracted`) | both references extracted; `make ref-drift` gives the schematic |
| Law constants (`make fit`) | extracted core with schematic references at the last fit |

The buffers' 6.4 mV is their share of the rail-error budget
(doc/design_notes.rst, section 2.9).

The law was fitted by `make fit` on the extracted core and the schematic
references (27 C, 1.8 V, typical passives): Ntau = 0.469, Ptau = 1.103,
V0 = 1.35 V and K = 0.111, with K VBG = Ntau Vthn0_tt + Ptau |Vthp0|_tt - V0.
The spread bench gives the bandwidth over transistor process, typical
passives, at the five transistor corners at 27 C and 1.8 V, with the rail
made by the compensation and with vset held at its tt value (same run as the
first table).

| Process | Compensated bandwidth | Rail | Rail minus the law | Bandwidth, vset held |
|---|---|---|---|---|
| tt | 415.0 MHz | 1.3495 V | -0.41 mV | 415.0 MHz |
| ss | 411.3 MHz | 1.4565 V | -1.01 mV | 328.3 MHz |
| ff | 411.5 MHz | 1.2403 V | +0.19 mV | 482.4 MHz |
| sf | 415.4 MHz | 1.4606 V | -1.44 mV | 322.7 MHz |
| fs | 415.8 MHz | 1.2460 V | +0.65 mV | 481.2 MHz |

The compensation brings the ratio of the largest to the smallest bandwidth
from 1.495 to 1.011. With the drawn references and network the rail stays
within 1.44 mV of the law at every process corner, so the law was not
fitted again.

Under mismatch the trim bench runs the tester's sequence with gwalt_ctrl in
co-simulation. It gives, over its 30 samples at tt, the bandwidth after trim
and with vset held at half of V0, and the sigma of each reading (same run).

| Figure | Range | Mean | Sigma |
|---|---|---|---|
| Bandwidth after trim | 403.2 to 427.9 MHz | 415.8 MHz | 6.14 MHz (1.48%) |
| Bandwidth, vset held | 401.6 to 425.8 MHz | 416.3 MHz | 5.53 MHz (1.33%) |
| vrefn | 865.4 to 886.1 mV | 876.0 mV | 5.69 mV |
| avdd - vrefp | 961.2 to 982.1 mV | 973.1 mV | 5.40 mV |

The trim-step bench loads codes 2, 6, 19 and 23 through the co-simulated
register and misses rail(16) + (code - 16) LSB by at most 0.11 LSB. After a
20 mV step on the supply vrefn rings for at most one cycle beyond 2 mV and
AVDD - vrefp for 1.5 cycles (`make refstep`, every corner, and the 30
samples of refstart). The
AVDD-to-rail transfer is -3.2 to -5.3 dB and the AVDD-to-(OUT - REF)
transfer -36.8 to -42.5 dB at 1 MHz and -14.5 to -16.0 dB at 50 MHz over the
five corners (`make supply`). doc/datasheet.rst gives the figures by corner
and the main curves, and doc/design_notes.rst the recorded runs.

## 2 Use

Two commands set up and run everything on a fresh machine with the SKY130 kit
under $PDK_ROOT:

    bash .ci/run
    make sim

`.ci/run` installs what the project uses, runs `make test` and prints its own
elapsed time, about 17 minutes on 8 cores (doc/design_notes.rst, section
1.42). `make test` runs pytest, draws the eight drawn cells
(`make layout`, or one cell with `make layout-CELL`), compiles gwalt_ctrl for
co-simulation (`make rtl`), runs `signoff run` on each configuration in
signoff/, and prints signoff/pending. `make plots` redraws the datasheet's
curves in doc/img/ from the last `signoff run` and a model record, and
`make model-eye`, `make model-code` and `make model-spread` make the records
that are too long for CI. `make supply`, `make refstep` and `make ref-drift`
record the supply transfer, each reference's damping after a supply step and
the references' drift over temperature. `make sim` runs the whole channel at tt and prints its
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
| benches/ | ngspice decks of the whole channel in its harness, the register's operating-point view, block benches in benches/blocks/ and the benches of each drawn cell alone in benches/cells/, with the command benches and their measurements as the Python package `benches` (run as `python3 -m benches.trim`): the reference gate, the eye, ringing and trim-step measurements, the channel deck builder, the block runner, the model bench and its long records, and the datasheet curves |
| gwalt/ | what ships with the macro and the design generators: the trim procedure and the law's constants (law.json), the law's fit, the summing-network solver, and the kit headers and ngspice runner that they share with the benches |
| layout/ | one Magic script a drawn cell on the shared procedures of draw.tcl, and the plot of a layout |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest, with test inputs in tests/cases/ |
| doc/ | the datasheet, design notes, the design review table and the curves in doc/img/ |
