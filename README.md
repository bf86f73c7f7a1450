# Portem

Portem is a fractional-N clock generator IP for a system on chip. It
synthesises 4.5 to 7.0 GHz from a 250 MHz reference on ASAP7 FinFETs at
0.7 V. A three-stage ring oscillator with a 4-bit capacitor bank is divided
by a multi-modulus divider that a first-order accumulator dithers between N
and N + 1. A digital-to-time converter (DTC) in the reference path delays
each reference edge by the accumulator's residue, so the phase detector sees
almost none of the divider's quantisation error. The DTC gain will be trimmed
by sign-sign LMS, and a frequency and lock monitor will serve production test.

```
 ref_in -> refbuf --+--> dtc --ref_d--> pfd --up/dn--> cp --ctrl--+--> vco --+--> outbuf -> out (20 fF)
                    |     ^ code         ^ fb    early |  ^ preset lf        |  ^ band[3:0]
                    |     |              |             v  |                  |
                    +--> logic (ref_clk, div_clk) <----+--+------------------+
                          | p[3:0]       |
                          v              |
                          mmd <----------+---- vco out        bias -> ibias, ivco, vmid
```

The ring's gain is negative (frequency falls as ctrl rises), so the pump
sinks current from ctrl when the detector asks for a higher frequency. The
pump current is a reference voltage over a resistor and the ring's fixed
current comes from a switched-capacitor reference (I = C V fref), so the loop
gain and the ring's range do not move with the resistor and capacitor spread.

## Results

Figures from the schematic unless marked. Each names the run that made it:
`signoff sim signoff/portem.toml BENCH --corner CORNER` of the commit that
holds this README, run one bench at a time while designing.

| row (limit) | tt | ss | ff | run |
|---|---|---|---|---|
| range_low, lowest frequency (at most 4.5 GHz) | see CI | 3.754 GHz | 4.431 GHz | ring |
| range_high, highest frequency (at least 7.0 GHz) | see CI | 7.600 GHz | 12.05 GHz | ring |
| band_overlap (at least 3%) | see CI | 3.99% | 42.9% | ring |
| dtc_range (at least 222 ps) | 394.7 ps | 599.1 ps | 258.7 ps | dtc |
| divider_speed, margin over 1.1 x ring top (at least 0%) | 75% | 62.5% | 75% | mmd, before the divider cell fix |
| lock_typical, settle_error_ps (at most 20 ps) | see CI | | | loop |
| count_typical, count_error (0) | see CI | | | loop |
| correction_typical, correction_sign (+1) | see CI | | | loop |
| power, power_mw (at most 32 mW) | see CI | | | loop |

The model, monitor, logic and flow rows are not built yet and stand in
`signoff/pending`.

## Using it

The project needs these tools on the machine: ngspice 45 with OSDI, Icarus
Verilog, Yosys, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off command (`signoff help`). `signoff run` prints a verdict as
its last line. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the list of open items in `signoff/pending`, and
no release is cut while that list holds a row.

Run the loop at typical and print its figures:

    make loop

Run the tests (the measurement and logic tests, then `signoff run` on
`signoff/portem.toml` whole, then the open items):

    make test

`.ci/run` installs what the project uses and then runs `make all` and
`make test`. One bench at one corner is `make bench BENCH=ring CORNER=ss`.

## Run times

Each bench at each corner, on one core of an 8-core machine shared with
other runs (design review R6):

| bench | tt | ss | ff |
|---|---|---|---|
| ring | 12.0 min | 11.2 min | 10.4 min |
| dtc | 9.7 min | 11.4 min | 12.2 min |
| mmd | 10.2 min | 10.5 min | 7.9 min |
| loop | see CI | see CI | see CI |

CI's wall time is recorded below once it has run.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file; mmd.sp and portem.sp are the levels above |
| benches/ | the benches that signoff runs, and plain decks for hand checks |
| rtl/ | the modulator and the co-simulation wrapper |
| model/ | measurement code, ngspice runs, the ring's tuning, the co-simulation build |
| tools/ | the kit's gm/ID and delay tables (doc/tables/) |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | the design review, failure notes, estimates and plots |
| tests/ | measurement and logic tests |
