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

Every figure comes from the schematic (junction areas set, 0.15 fF of wire
on each local net) in `signoff run signoff/portem.toml`, run whole by
`.ci/run` in a fresh clone, unless it says estimate. The loop's settling run
uses one behavioural edge source for ring and divider, fitted to the ring
bench at the same corner; every other block is transistors.

| row (limit) | tt | ss | ff | bench |
|---|---|---|---|---|
| range_low, lowest frequency (at most 4.5 GHz) | 4.160 GHz | 3.754 GHz | 4.431 GHz | ring |
| range_high, highest frequency (at least 7.0 GHz) | 9.434 GHz | 7.600 GHz | 12.05 GHz | ring |
| band_overlap (at least 3%) | 18.8% | 3.99% | 42.9% | ring |
| ring fractional gain | -1.40 to -1.51 /V | -0.52 to -0.59 /V | -2.82 to -3.00 /V | ring |
| dtc_range (at least 222 ps) | 394.7 ps | 599.1 ps | 258.7 ps | dtc |
| DTC LSB | 1.548 ps | 2.349 ps | 1.015 ps | dtc |
| divider_speed, margin over 1.1 x ring top (at least 0%) | 62.5% | 50.0% | 62.5% | mmd |
| divider_low, miscounts at the ring's bottom (0) | 0 | 0 | 0 | mmd |
| settling error, last 64 cycles (at most 20 ps) | 5.32 ps | 2.65 ps | not reached | loop, settling run |
| count_typical, count_error (0) | not measured | not measured | not measured | loop, 10 cycles on transistors |
| correction_typical, correction_sign (+1) | not measured | not measured | not measured | loop, 10 cycles on transistors |
| power, power_mw (at most 32 mW) | not measured | | | loop, 10 cycles on transistors |

The loop bench exits non-zero when any of its ngspice runs aborts, and in
the CI run every corner had one: at tt and ss a run on transistors stopped
with "timestep too small", at ff the DTC preset run did. So signoff took no
figure from the loop at any corner, the settling errors above come from the
bench's log, and lock_typical, count_typical, correction_typical and power
stand in `signoff/pending` with the loop's corner rows (failure note on the
loop's transistor runs). A development run of the same decks at tt, with an
older ring preset, went through: nine divider cycles all counted right, the
planted 20 ps reference lead moved the filter's charge by -0.78 fC against the
same run without it (correction sign +1), and the IP drew 8.1 mW. The settling run starts with the divider edge set 100 ps
behind the delayed reference; the first measured error is smaller (55.7 ps
at tt) because the pump moves ctrl by about 14 mV from its operating point
before the first edge. The last 64 cycles at tt hold a mean error of 5.3 ps
with a spread of 1.1 ps rms, where the divider alone would leave a sawtooth
of one ring period (172 ps). The model, monitor, logic and flow rows are not
built yet and stand in `signoff/pending`.

The plots below are drawn from the CI run's data: the ring bench at tt
(every band over the control window) and the loop bench's settling run at
tt (phase error at the detector's inputs and ctrl).

![ring tuning at tt, ring bench, schematic](doc/ring_tuning.png)
![settling run at tt, loop bench, schematic with a behavioural ring and divider](doc/loop_settling.png)

The bias block's ring current carries an estimated 33 ps rms of jitter at ss
from its own ripple filter (estimate from simulated sensitivities and
device noise, `tools/bias_noise.py`), far above the 5 ps limit. The filter
must be redesigned before the jitter row can be met.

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

Wall time of each bench at each corner in the CI run, with `signoff run`
using all 8 cores of the machine, so twelve benches ran side by side
(design review R6). The loop bench runs its two final runs on transistors side
by side, so it uses two cores at the end.

| bench | tt | ss | ff |
|---|---|---|---|
| ring | 7.5 min | 7.6 min | 7.6 min |
| dtc | 6.3 min | 7.5 min | 10.3 min |
| mmd | 10.4 min | 11.7 min | 9.7 min |
| loop | 46 min, aborted near the end | 43 min, aborted | 6 min, aborted |

The whole of `.ci/run` took 46.6 minutes. On a machine with two cores the benches
queue, and CI would take about three times as long.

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
