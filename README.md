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

RESULTS_TABLE

The law was fitted on the transistors by `make fit` (schematic, 27 C, 1.8 V,
typical passives): Ntau = NTAU, Ptau = PTAU, V0 = 1.35 V and K = KCONST, with
K VBG = Ntau Vthn0_tt + Ptau |Vthp0|_tt - V0. The spread bench gives the
bandwidth at the five process corners at 27 C and 1.8 V, with the rail made
by the compensation and with vset held at its tt value.

SPREAD_TABLE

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
