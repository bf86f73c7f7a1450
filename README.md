# Portem

Portem is a fractional-N clock generator IP for a system on chip. It
synthesises 4.5 to 7.0 GHz from a 250 MHz reference on ASAP7 FinFETs at
0.7 V. A three-stage ring oscillator with a 4-bit capacitor bank is divided
by a multi-modulus divider that a first-order accumulator dithers between N
and N + 1. A digital-to-time converter (DTC) in the reference path delays
each reference edge by the accumulator's residue, so the phase detector sees
almost none of the divider's quantisation error. Sign-sign LMS trims one
weight for each DTC stage, and a frequency monitor and a lock detector serve
production test.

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
on each local net) and from the CI run of this landing (`.ci/run` in a fresh
clone, which runs `signoff run signoff/portem.toml` whole), unless it says
estimate.

| row (limit) | tt | ss | ff | bench |
|---|---|---|---|---|
| range_low, lowest frequency (at most 4.5 GHz) | 4.161 GHz | 3.757 GHz | 4.431 GHz | ring |
| range_high, highest frequency (at least 7.0 GHz) | 9.434 GHz | 7.602 GHz | 12.05 GHz | ring |
| band_overlap (at least 3%) | 18.8% | 3.99% | 42.9% | ring |
| ring fractional gain | -1.40 to -1.51 /V | -0.53 to -0.59 /V | -2.82 to -3.00 /V | ring |
| dtc_range (at least 222 ps) | 394.8 ps | 600.9 ps | 258.7 ps | dtc |
| DTC LSB | 1.548 ps | 2.356 ps | 1.015 ps | dtc |
| divider_speed, margin over 1.1 x ring top (at least 0%) | 62.5% | 50.0% | 62.5% | mmd |
| divider_low, miscounts at the ring's bottom (0) | 0 | 0 | 0 | mmd |
| lock_typical and lock_corners, settling error over the last 64 cycles (at most 20 ps) | 3.10 ps | 5.36 ps | 3.20 ps | loop, settling run |
| count_typical and count_corners, count error (0) | 0 | 0 | 0 | loop, ten cycles on transistors |
| correction_typical and correction_corners, correction sign (+1) | +1 | +1 | +1 | loop, ten cycles on transistors |
| power, power_mw (at most 32 mW, held at tt) | 8.73 mW | 8.15 mW | 8.85 mW | loop, ten cycles on transistors |
| phase error on transistors, largest (bench fails above 20 ps) | 5.35 ps | 4.06 ps | 4.70 ps | loop, ten cycles on transistors |
| logic_bench, failed checks (0) | 0 | | | logic, no corners |
| logic_cases, cases run (at least 8) | 30 | | | logic, no corners |
| logic_reset, unknown outputs after reset (0) | 0 | | | logic, no corners (Icarus) |

The loop bench makes two runs side by side at each corner. The settling run
starts at N = 23 + 19661/65536 from the preset band, DTC gain, accumulator
and ctrl with the divider edge 100 ps behind the delayed reference, and runs
80 reference cycles. Ring and divider are one behavioural edge source fitted
to the ring fed by the bias block at that corner; every other block is
transistors and the modulator is co-simulated. The divider alone would leave
a sawtooth of one ring period (171 ps), so the small errors above show the
DTC cancelling it. The second run is ten reference cycles on transistors
alone, started in lock. The IP starts from node voltages of its blocks' own
runs, a pre-roll with preset held runs until the ring's period settles
within 0.1%, and the ten cycles run on the channel on which the loop locks
with ctrl at vmid, with ref_d placed on the divider's edges. A reference edge
planted 20 ps early makes the pump pull ctrl down by 0.73 fC at tt
against a spread of 0.029 fC in the cycles before it, which with the
ring's negative gain raises the frequency. The failure note on the loop's
transistor runs tells why the first loop's runs on transistors aborted and
started out of lock. After the ten cycles a short run of the detector and
pump with the settling run's edges measures the pump's gain and offset for
the model's phase step (Model, below).

![ring tuning at tt, ring bench, schematic](doc/ring_tuning.png)
![settling run at tt, loop bench of this landing's CI run (drawn by its plot function, as `make plots` does), schematic with a behavioural ring and divider](doc/loop_settling.png)

The bias block's ring current carries an estimated 33 ps rms of jitter at ss
from its own ripple filter (estimate from simulated sensitivities and
device noise, `tools/bias_noise.py`), far above the 5 ps limit. The filter
must be redesigned before the jitter row can be met.

The logic is built (`rtl/`, top `portem_logic`, register map in
`doc/register_map.rst`) and closed around the edge-by-edge model in the logic
bench below. The loop-gain trim's circuits (icp[3:0] and vstep in the bias
block) are not in the design yet. With a first cut of them the loop bench's
ten cycles on transistors read a correction of the wrong sign at tt and ss.
The pump alone was right there, and the error lay in the bench's charge
measurement: ctrl carries a ripple of about 0.2 mV at a third of the ring
period, which the 20 ps shift of the lead cycle's window turns into about
0.7 fC, more than the trimmed pump's correction. Averaging ctrl over one
ring period at each end of the window gives the right sign at every corner,
but that change and the trim's circuits have not been through CI yet. The
model bench waits for them, and the model rows, the monitor bench and the
flow stand in `signoff/pending`.

### Model

The model bench (`benches/model.py`) measures the blocks at its own corner
and runs the loop model over every integer channel N = 18 to 28 (equations
and method in `doc/model.rst`). Its inputs are the ring sweep of
`model/ring.py` (ideal 50 uA x cap_scale ivco), the ring noise estimate,
the detector, the DTC over three mismatch seeds, the pump bench's currents
and the bias block's .noise. Lock time, LMS, spur and monitor come from one
cold start at N = 23 + 19661/65536 with 200 us of LMS in the edge-by-edge
loop with the logic under cocotb. Bandwidth and phase margin use the band
and icp that the logic chose in each channel's own cold start. Every figure
below is from `signoff sim signoff/portem.toml model --corner C` on the code
of this landing. Rows marked estimate come from simulated sensitivities and
device noise.

| row (limit) | tt | ss | ff | kind |
|---|---|---|---|---|
| jitter, worst channel (at most 5 ps) | 5.37 ps | 3.42 ps | 8.73 ps | model, estimate |
| bandwidth_low (at least 3.5 MHz) | 5.05 MHz | 4.90 MHz | 3.88 MHz | model |
| bandwidth_high (at most 7 MHz) | 5.61 MHz | 5.68 MHz | 5.84 MHz | model |
| phase_margin (at least 50 deg) | 59.1 deg | 58.6 deg | 50.4 deg | model |
| fractional_spur (at most -35 dBc) | -55.8 dBc | -54.1 dBc | -34.0 dBc | model |
| lock_time (at most 15 us) | 11.7 us | 32.6 us | 11.6 us | model |
| lms_convergence (at most 1%) | 3.39% | 13.55% | 33.38% | model |
| monitor_accuracy (at most 0.05%) | 0% | 0% | 0% | model |
| monitor_false_flags (0) | 0 | 0 | 0 | model |
| fom_osc (stretch, -150 dB or better) | -145.3 dB | -148.4 dB | -144.8 dB | estimate |
| fom_pll | -215.0 dB | -218.7 dB | -211.4 dB | model, estimate |

The logic chose icp 6 on every channel at tt, 13 at ss on every channel
but N = 27 (14), and 1 on every channel at ff. The product Icp R abs(kf) at
the lock point lies between 0.086 and 0.097 V at tt, 0.085 and 0.099 V at
ss, and 0.058 and 0.097 V at ff, where N = 18 locks near the top of the
window and its gain falls.

The jitter misses its limit at tt and ff, and ff is the worst corner. At
its worst channel (N = 18, band 0 locked at 0.41 V) it splits into the
ring's fixed current from the bias block 7.65 ps, the ring 3.92 ps, the
filter resistor 1.47 ps, the pump's reference 0.35 ps, and 0.15 ps or less
from each of the pump, the DTC, the reference path and the DTC's
requantisation. The ring's current sensitivity, (df/f) / (dI/I), is 0.39
to 0.66 at ff, 0.47 to 0.56 at tt and 0.32 to 0.36 at ss. FoM_PLL takes
the ring's supply current at the worst channel's lock point and 2.8 mW of
budget for the other blocks. The spur at ff (-34.0 dBc) misses by 1 dB,
the LMS misses 1% at every corner, and the cold start at ss takes 32.6 us.
The bench took 11 to 14 CPU minutes a corner on the shared machine, over
its budget of 10. The ring sweep, the DTC seeds and the bias block's
clocked run took 4.3, 3.6 and 3.0 of the 13.7 minutes at ss.

The loop bench's step_error_pct compares its settling run with the model's
edge-by-edge settling (`model/settling.py`) from the same preset, the run's
first phase error and the run's ctrl at the first divider edge. With an ideal
pump at its nominal current the model missed by 18.78%, 22.45% and 19.67% at
tt, ss and ff, because the detector and pump settle the real loop about
11 ps late (failure note on the model against the settling run). The bench
now measures the detector and pump in a pump transfer run of their own, with
the settling run's edges, and the model takes the pump's gain, the error at
which its net charge is zero (pump_offset_ps) and its delay from there:

| figure (limit) | tt | ss | ff |
|---|---|---|---|
| step_error_pct, model_agreement (at most 20%) | 5.03 | 4.38 | 3.76 |
| pump_gain_ua | 18.94 | 35.79 | 12.18 |
| pump_offset_ps | 10.37 | 11.80 | 10.77 |
| pump_delay_ps | 32.8 | 41.3 | 27.5 |
| settle_error_ps (at most 20 ps) | 3.528 | 4.336 | 4.629 |
| count_error, correction_sign | 0, +1 | 0, +1 | 0, +1 |
| lock_error_transistors_ps | 3.13 | 3.57 | 6.12 |
| power_mw | 9.488 | 8.445 | 10.397 |
| CPU minutes (budget 30) | 27.2 | 25.1 | 25.0 |

These come from `signoff sim signoff/portem.toml loop --corner C --out
build/dev/b_loop_C` (tt, ss) and `build/dev/c_loop_ff` (ff), one corner at a
time on the shared machine. The tt and ss runs read the bias state between
time points of a bias run 0.9 ns longer, which moved it by under 0.1 uV, and
the ff run is on the final code (failure note on the loop bench's CPU
budget). They are not yet the CI run's, so the results table above keeps
the CI figures.

## Using it

The project needs these tools on the machine: ngspice 45 with OSDI, Icarus
Verilog, Yosys, the ASAP7 kit under `$PDK_ROOT`, and `signoff`, the
project's sign-off command (`signoff help`), and the Python packages of
`requirements.txt` (NumPy, Matplotlib, pytest and cocotb, which runs the
logic bench on Icarus). `signoff run` prints a verdict as
its last line. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that
everything that failed is on the list of open items in `signoff/pending`, and
no release is cut while that list holds a row.

Run the loop at typical and print its figures:

    make loop

Run the tests (the measurement and logic tests, then `signoff run` on
`signoff/portem.toml` whole, then the open items):

    make test

`.ci/run` installs what the project uses and then runs `make all` and
`make test`. One bench at one corner is `make bench BENCH=ring CORNER=ss`,
and a hand deck of benches/ runs at typical with `make hand DECK=cp_compliance`.

## Logic bench

The logic bench (`signoff sim signoff/portem.toml logic`, command
`python3 tb/logic.py`) closes portem_logic's loops around the edge-by-edge
model of `model/edge.py`. Python computes every edge of the analog loop (the
reference and its DTC delay, the ring's phase from its band and ctrl, the
divider, the detector and pump, the filter, preset and the sampler) and
Icarus, under cocotb, sees only the edges and the bus. The rings are the ring
bench's tuning at tt, ss and ff, stored in `tests/cases/ring_C.json` by
`make edge_rings`, with an ideal 1.55 ps DTC. Each case prints pass or FAIL
with the figure it checked, and the bench ends with `failures`, `cases` and
`reset_unknowns` (from `make reset_test`). The sampler cases add 2.6 ps rms
of jitter to the early decision from a fixed seed, and the other cases carry
none. All 30 cases pass. With a 12 ps sampler offset (S1) the logic raises
cal_fail, and on the ff DTC of 1.015 ps, from the gain_init written for the
nominal 1.55 ps, the gain ends 0.31% off. The bench takes about 3 CPU
minutes, and 1000 reference cycles of the loop about 0.5 CPU seconds with the
logic in Icarus.

## Run times

Wall and CPU minutes of each bench at each corner in the CI run of this
landing (`.ci/run` in a fresh clone on a machine of 8 cores, where signoff
runs benches side by side). Every ngspice run is single-threaded. The mmd
bench runs its two walks at the ring's bottom side by side, and the loop
bench its settling run beside the runs on transistors, so their CPU minutes
exceed their wall minutes. CPU minutes are the benches' own count of their
ngspice runs and, for the logic bench, of its Python and Icarus process.
Every bench prints a line as each ngspice run starts and ends.

| bench | tt wall / CPU | ss wall / CPU | ff wall / CPU |
|---|---|---|---|
| ring | 2.3 / 2.3 | 2.3 / 2.3 | 2.5 / 2.5 |
| dtc | 3.1 / 3.1 | 4.1 / 4.1 | 2.8 / 2.8 |
| mmd | 8.1 / 8.9 | 8.8 / 9.6 | 7.5 / 8.3 |
| loop | 18.5 / 27.2 | 16.6 / 25.1 | 16.9 / 25.0 |
| logic (no corners) | 2.3 / 3.6 | | |
| model (`signoff sim ... model --corner C` of branch h/mspeed at 4454fd2, not CI) | 8.0 / 7.9 | 8.3 / 8.2 | 9.0 / 8.9 |

The ring and dtc benches run their ngspice runs one after another, so their
CPU minutes are taken equal to their wall minutes. With the logic fault's
rerun of the logic bench (1.9 minutes) the whole `signoff run` took about
126 CPU minutes and CI 27 minutes of wall time, under the 180 CPU minutes
that keep CI within 120 minutes on a machine of two cores. The loop bench
stays under its 30 CPU minutes a corner since the settling run steps at up to
10 ps between edges (failure note on the loop's transistor runs). Its row
comes from the loop bench runs of this branch named above, not from CI.
With the loop-gain trim the bias block ran three times for 62 reference
periods. A short run on from the settled state and one run read at every
reference phase now replace two of them (failure note on the loop bench's
CPU budget), and the pump transfer run adds about 1 CPU minute. CPU minutes on this
machine grow with the host's load, by up to a third in earlier runs.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file; mmd.sp and portem.sp are the levels above |
| benches/ | the benches that signoff runs, and plain decks for hand checks |
| rtl/ | the logic, top portem_logic, and the co-simulation wrapper |
| model/ | measurement code, ngspice runs, the ring's tuning, the kit's files, the co-simulation build, the edge-by-edge loop, and the ring noise, detector and DTC mismatch measurements |
| tools/ | the kit's gm/ID and delay tables (doc/tables/), the bias noise estimate |
| signoff/ | the configuration, the locked limits and the open items |
| doc/ | the datasheet, the design review, failure notes, estimates and plots |
| tb/ | the logic bench, its top for cocotb and the logic's reset test |
| tests/ | measurement, bench and logic tests |
