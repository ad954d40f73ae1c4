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
 AVDD 1.7-1.9 V        VBG 1.20 V (receiver bandgap)     TRIM[4:0] -> inverters -> code[4:0]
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
as schematics. signoff's own table calls such a mixed run schematic. Open
rows are listed in signoff/pending.

| Row | Limit | tt | Worst over the corners |
|---|---|---|---|
| Midband transimpedance | 58.5 to 61.5 dBohm | 60.06 dBohm | 58.96 dBohm (ff) |
| -3 dB bandwidth | at least 300 MHz | 416.0 MHz | 330.5 MHz (ss) |
| TIA peaking | at most 1 dB | 0.25 dB | 0.71 dB (ff) |
| Bandwidth max/min over process, compensated | at most 1.3 | 1.022 | |
| Bandwidth max/min, rail held at tt | printed | 1.495 | |
| Eye opening, PRBS7 at 622 Mb/s, 100 uA p-p | at least 60 mV | 99.5 mV | 86.5 mV (ff) |
| OUT-REF offset, mean +- 3 sigma of 30 samples | within 20 mV | -10.0 to +10.5 mV | |
| Input-referred noise to 500 MHz | at most 0.5 uA | 0.124 uA | 0.154 uA (ff) |
| Rail error after trim, mean +- 3 sigma of 30 samples | within 12 mV | -8.8 to +7.7 mV | |
| Rail error before trim, mean +- 3 sigma of 30 samples | printed | -26.6 to +22.7 mV | |
| Trim codes to the nearer end of the range | at least 1 | 12 (least of 30 samples) | |
| Trimmed bandwidth sigma/mean, 30 samples (project row) | at most 0.02 | 0.0206, open | |
| Summing amplifier phase margin | at least 50 deg | 84.8 deg | withheld at sf, open |
| Regulator phase margin | at least 50 deg | 86.0 deg | 85.8 deg (fs) |
| vrefn start-up to 1% | at most 50 us | 15.6 us | 17.9 us (ss) |
| avdd - vrefp start-up to 1% | at most 50 us | 20.5 us | 32.2 us (ss) |
| Both references within 1 mV, 30 samples (project row) | at most 50 us | 38.7 us (latest) | |
| Supply current, dark | at most 5.5 mA | 3.45 mA | |
| AVDD drop in the trim bench (project row) | at least 5 mV | 26.9 mV | 25.1 mV (fs) |

The four crossings of process against supply, temperature and passives
(project rows) give 58.54 to 61.39 dBohm, at least 379 MHz and at most
0.48 dB of peaking. The drawn core is 7981 um2 (`signoff run
signoff/gwalt_core.toml`), with DRC and LVS clean and a dark offset of -11.6
to +13.6 mV at 3 sigma of 30 samples on its own. The summing amplifier's
margin is withheld at sf because the vrefp buffer's loop gain reads 29.7 dB
against the bench's 30 dB floor (doc/design_notes.rst, section 3.1). The
Verilog-A model, gwalt_ctrl and its flow are not built yet, so their rows are
open.

The law was fitted by `make fit` on the extracted core and the schematic
references (27 C, 1.8 V, typical passives): Ntau = 0.471, Ptau = 1.103,
V0 = 1.35 V and K = 0.114, with K VBG = Ntau Vthn0_tt + Ptau |Vthp0|_tt - V0.
The spread bench gives the bandwidth at the five process corners at 27 C and
1.8 V, with the rail made by the compensation and with vset held at its tt
value (same run).

| Process | Compensated bandwidth | Rail | Rail minus the law | Bandwidth, vset held |
|---|---|---|---|---|
| tt | 416.0 MHz | 1.3498 V | -0.17 mV | 416.0 MHz |
| ss | 414.5 MHz | 1.4599 V | -0.53 mV | 329.1 MHz |
| ff | 410.2 MHz | 1.2376 V | +0.22 mV | 483.5 MHz |
| sf | 419.3 MHz | 1.4646 V | -0.62 mV | 323.5 MHz |
| fs | 414.1 MHz | 1.2427 V | +0.34 mV | 482.3 MHz |

The compensation brings the ratio of the largest to the smallest bandwidth
from 1.495 to 1.022.

Under mismatch the trim bench gives, over its 30 samples at tt, the
bandwidth after trim and with vset held at half of V0, and the sigma of each
reading (same run).

| Figure | Range | Mean | Sigma |
|---|---|---|---|
| Bandwidth after trim | 399.9 to 437.8 MHz | 416.8 MHz | 8.57 MHz (2.06%) |
| Bandwidth, vset held | 402.5 to 427.7 MHz | 416.9 MHz | 5.78 MHz (1.39%) |
| vrefn | 864.4 to 888.7 mV | 876.0 mV | 6.26 mV |
| avdd - vrefp | 958.9 to 990.9 mV | 975.0 mV | 7.85 mV |

The AVDD-to-rail transfer is -3.1 to -4.9 dB and the AVDD-to-(OUT - REF)
transfer -36.6 to -42.1 dB at 1 MHz and -14.3 to -15.8 dB at 50 MHz over the
five corners (`make supply`, doc/design_notes.rst, section 2.6).

## 2 Use

Two commands set up and run everything on a fresh machine with the SKY130 kit
under $PDK_ROOT:

    bash .ci/run
    make sim

`.ci/run` installs what the project uses and runs `make test`, which runs
pytest, draws the core (`make layout`), runs `signoff run` on each
configuration in signoff/, and prints
signoff/pending. `make sim` runs the whole channel at tt and prints its
figures.

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure is on the pending list.

## 3 Layout of the project

The table below lists where each part lives.

| Path | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a cell: gwalt_refn, gwalt_refp, gwalt_opamp, gwalt_sumbias, gwalt_sumnet, gwalt_summer, gwalt_trimbuf, gwalt_ldo, gwalt_tia, gwalt_core, gwalt_top |
| benches/ | ngspice decks of the whole channel in its harness, block benches in benches/blocks/ |
| gwalt/ | the trim procedure, the eye measurement, the law fit, the network solver and the command benches |
| layout/ | the Magic script that draws gwalt_core, and the plot of its layout |
| signoff/ | the configurations, the locked limits and the pending list |
| tests/ | pytest, with test inputs in tests/cases/ |
| doc/ | design notes, the design review table and doc/img/gwalt_core.png |
