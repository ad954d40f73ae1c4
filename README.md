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

The table gives each row of the specification at tt (1.8 V, 27 C) from the
schematic, as printed by `signoff run signoff/gwalt.toml` (run folder
build/signoff/gwalt). No layout is drawn yet, so no figure comes from an
extracted netlist. Rows at the other corners and the open items are in
signoff/pending.

| Row | Limit | tt | Worst over the corners |
|---|---|---|---|
| Midband transimpedance | 58.5 to 61.5 dBohm | 60.06 dBohm | 58.88 dBohm (ff) |
| -3 dB bandwidth | at least 300 MHz | 435.7 MHz | 340.8 MHz (ss) |
| TIA peaking | at most 1 dB | 0.27 dB | 0.44 dB (ff) |
| Bandwidth max/min over process, compensated | at most 1.3 | 1.067 | |
| Bandwidth max/min, rail held at tt | printed | 1.417 | |
| Eye opening, PRBS7 at 622 Mb/s, 100 uA p-p | at least 60 mV | 99.1 mV | 86.4 mV (ff) |
| OUT-REF offset, mean +- 3 sigma of 30 samples | within 20 mV | -13.4 to +14.4 mV | |
| Input-referred noise to 500 MHz | at most 0.5 uA | 0.126 uA | 0.153 uA (ff) |
| Rail error after trim, mean +- 3 sigma of 30 samples | within 12 mV | -9.2 to +7.6 mV | |
| Rail error before trim, mean +- 3 sigma of 30 samples | printed | -52.8 to +54.0 mV | |
| Trim codes to the nearer end of the range | at least 1 | 8 (least of 30 samples) | |
| Summing amplifier phase margin | at least 50 deg | 89.2 deg | 87.2 deg (ff) |
| Regulator phase margin | at least 50 deg | 89.8 deg | 89.6 deg (fs) |
| vrefn start-up to 1% | at most 50 us | 13.0 us | 16.3 us (ss) |
| avdd - vrefp start-up to 1% | at most 50 us | 29.3 us | 29.3 us (tt) |
| Supply current, dark | at most 5.5 mA | 3.04 mA | |
| AVDD drop in the trim bench | at least 5 mV | 26.1 mV | 24.5 mV (ss) |

The Verilog-A model, gwalt_ctrl and its flow are not built yet, so their rows
are open.

The law was fitted on the transistors by `make fit` (schematic, 27 C, 1.8 V,
typical passives): Ntau = 0.527, Ptau = 1.010, V0 = 1.35 V and K = 0.145, with
K VBG = Ntau Vthn0_tt + Ptau |Vthp0|_tt - V0. The spread bench gives the
bandwidth at the five process corners at 27 C and 1.8 V, with the rail made
by the compensation and with vset held at its tt value.

| Process | Compensated bandwidth | Rail | Rail minus the law | Bandwidth, vset held |
|---|---|---|---|---|
| tt | 435.7 MHz | 1.3503 V | +0.43 mV | 435.7 MHz |
| ss | 414.7 MHz | 1.4480 V | -1.00 mV | 343.2 MHz |
| ff | 442.5 MHz | 1.2488 V | +2.31 mV | 486.4 MHz |
| sf | 433.3 MHz | 1.4488 V | -1.66 mV | 368.1 MHz |
| fs | 433.5 MHz | 1.2524 V | +4.41 mV | 482.6 MHz |

The compensation brings the ratio of the largest to the smallest bandwidth
from 1.417 to 1.067.

## 2 Use

Two commands set up and run everything on a fresh machine with the SKY130 kit
under $PDK_ROOT:

    bash .ci/run
    make sim

`.ci/run` installs what the project uses and runs `make test`, which runs
pytest, `signoff run` on each configuration in signoff/, and prints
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
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest, with test inputs in tests/cases/ |
| doc/ | design notes and the design review table |
