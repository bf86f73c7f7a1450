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
                          mmd <----------+---- vco out        bias -> ibias, ivco, vmid (icp[3:0], vstep from logic)
```

The ring's gain is negative (frequency falls as ctrl rises), so the pump
sinks current from ctrl when the detector asks for a higher frequency. The
pump current is a reference voltage over a resistor and the ring's fixed
current comes from a switched-capacitor reference (I = C V fref), so the loop
gain and the ring's range do not move with the resistor and capacitor spread.

## Results

Every figure comes from the schematic (junction areas set, 0.15 fF of wire
on each local net) and from the CI run of this landing (`.ci/run` in a fresh
clone, which runs `signoff run signoff/portem.toml` whole). Model rows come
from the model bench on the blocks measured at that corner, and rows marked
estimate from simulated sensitivities and device noise.

| row (limit) | tt | ss | ff | bench, kind |
|---|---|---|---|---|
| range_low, lowest frequency (at most 4.5 GHz) | 4.132 GHz | 3.741 GHz | 4.393 GHz | ring, schematic |
| range_high, highest frequency (at least 7.0 GHz) | 9.41 GHz | 7.58 GHz | 12.03 GHz | ring, schematic |
| band_overlap (at least 3%) | 18.92% | 4.06% | 43.13% | ring, schematic |
| dtc_range (at least 222 ps) | 394.8 ps | 600.9 ps | 258.7 ps | dtc, schematic |
| DTC LSB | 1.548 ps | 2.356 ps | 1.014 ps | dtc, schematic |
| divider_speed, margin over 1.1 x ring top (at least 0%) | 62.5% | 50.0% | 62.5% | mmd, schematic |
| divider_low, miscounts at the ring's bottom (0) | 0 | 0 | 0 | mmd, schematic |
| trim_ratio, icp 15 over icp 0 (at least 8) | 8.63 | 8.26 | 8.66 | cp, schematic |
| trim_step_max and trim_step_min (13.5 to 16.5%) | 15.10 to 15.95% | 13.97 to 16.30% | 15.19 to 15.94% | cp, schematic |
| pump_mismatch, largest over 0.25 to 0.42 V (at most 10%) | 4.43% | 5.13% | 4.83% | cp, schematic |
| vstep_settle (at most 1000 ns) | 323 ns | 505 ns | 186 ns | cp, schematic |
| lock_typical and lock_corners, settling error over the last 64 cycles (at most 20 ps) | 3.55 ps | 4.20 ps | 4.63 ps | loop, settling run |
| count_typical and count_corners, count error (0) | 0 | 0 | 0 | loop, ten cycles on transistors |
| correction_typical and correction_corners, correction sign (+1) | +1 | +1 | +1 | loop, ten cycles on transistors |
| power, power_mw (at most 32 mW, held at tt) | 9.52 mW | 8.48 mW | 10.55 mW | loop, ten cycles on transistors |
| phase error on transistors, largest (bench fails above 20 ps) | 3.75 ps | 2.68 ps | 9.67 ps | loop, ten cycles on transistors |
| model_agreement, step_error_pct (at most 20%) | 4.97% | 4.34% | 3.74% | loop, model against the settling run |
| jitter, worst channel (at most 5 ps) | 2.07 ps | 1.25 ps | 3.91 ps | model, estimate |
| bandwidth_low (at least 3.5 MHz) | 5.18 MHz | 4.66 MHz | 4.11 MHz | model |
| bandwidth_high (at most 7 MHz) | 5.66 MHz | 5.42 MHz | 5.88 MHz | model |
| phase_margin (at least 50 deg) | 59.2 deg | 58.8 deg | 51.5 deg | model |
| fractional_spur (at most -35 dBc) | -52.6 dBc | -50.3 dBc | -51.3 dBc | model |
| lock_time (at most 15 us) | 10.0 us | 12.9 us | 10.1 us | model |
| lms_convergence (at most 1%) | 0.39% | 0.13% | 0.59% | model |
| monitor_accuracy (at most 0.05%) | 0% | 0% | 0% | model |
| monitor_false_flags (0) | 0 | 0 | 0 | model |
| trim_product_low and trim_product_high, Icp R abs(kf) (0.066 to 0.11 V) | 0.089 to 0.097 V | 0.081 to 0.095 V | 0.063 to 0.098 V | model |
| fom_osc (stretch, -150 dB or better) | -163.3 dB | -163.6 dB | -163.1 dB | estimate |
| fom_pll | -223.3 dB | -227.5 dB | -218.3 dB | model, estimate |
| logic_bench, failed checks (0) | 0 | | | logic, no corners |
| logic_cases, cases run (at least 8) | 33 | | | logic, no corners |
| logic_reset, unknown outputs after reset (0) | 0 | | | logic, no corners (Icarus) |

Every row is met but trim_product_low at ff, where N = 18 locks in band 0
at 0.408 V, near the top of the window, and the ring's gain there has
fallen to -2.17 /V against the -3.10 /V that the trim measured between the
two vmid levels. The product comes to 0.0629 V, under 0.066 V, and the
channel's bandwidth (4.11 MHz) and margin (51.5 deg) still meet their rows.
The design review's fix is a more linear fine path or a lower zero (R12),
and the row stands in `signoff/pending`.

The ring's fractional gain is -1.41 to -1.52 /V at tt, -0.53 to -0.60 /V
at ss and -2.84 to -3.02 /V at ff over its sixteen bands (ring bench).

The loop bench makes its runs side by side at each corner. The settling run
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
planted 20 ps early makes the pump pull ctrl down by 0.41 fC at tt against a
spread of 0.033 fC in the cycles before it (0.82 and 0.040 fC at ss, 0.30
and 0.025 fC at ff), which with the ring's negative gain raises the
frequency. ctrl is averaged over one ring period at each end of the charge
window, because its ripple at a third of the ring period once turned the
reading's sign with the trimmed pump (failure note on the lead-cycle
charge of the wrong sign). The failure note on the loop's transistor runs tells why the first
loop's runs on transistors aborted and started out of lock.

A third run, of the detector and pump alone with the settling run's edges,
measures the pump's gain, the phase error at which its net charge is zero
and its delay. The model's phase step (`model/settling.py`) takes these and
starts from the settling run's preset, its first phase error and its ctrl at
the first divider edge. With an ideal pump the model missed by 18.8, 22.5
and 19.7% at tt, ss and ff (loop bench on branch held/trim-model), because the detector and pump settle the real
loop about 11 ps late (failure note on the model against the settling run).

![ring tuning at tt, ring bench of this landing's CI run, schematic](doc/ring_tuning.png)
![settling run at tt, loop bench of this landing's CI run, schematic with a behavioural ring and divider](doc/loop_settling.png)

Both plots were drawn from the CI run's saved waveforms by the benches' own
plot functions, which `make plots` calls on a fresh run.

### Model

The model bench (`benches/model.py`) measures the blocks at its own corner
and runs the loop model over every integer channel N = 18 to 28 (equations
and method in `doc/model.rst`). Its inputs are the ring sweep of
`model/ring.py` (ideal 50 uA x cap_scale ivco, the header filter's gate held
at its settled level), the ring noise estimate, the detector, the DTC over
three mismatch seeds, the pump bench's currents and the bias block's .noise.
Lock time, LMS, spur and monitor come from one cold start at
N = 23 + 19661/65536 with 200 us of LMS in the edge-by-edge loop with the
logic under cocotb. Bandwidth and phase margin use the band and icp that the
logic chose in each channel's own cold start.

The logic chose icp 6 on every channel at tt, 13 at ss on every channel but
N = 18 (12), and 1 on every channel at ff. The product Icp R abs(kf) at the
lock point lies between 0.089 and 0.097 V at tt, 0.081 and 0.095 V at ss,
and 0.063 and 0.098 V at ff.

The worst corner for jitter is ff, at N = 18 (3.91 ps). There it splits into
the ring's fixed current 3.55 ps (bias_ivco, which now carries the vco's
diode, the header filter's resistor and the bias block), the filter
resistor 1.52 ps, the ring 0.45 ps, the pump's reference 0.36 ps, the
pump 0.16 ps, the DTC's requantisation 0.10 ps, and under 0.02 ps each
from the DTC and the reference path. The ring current's line is over its
0.8 ps budget line at tt (1.56 ps) and ff while the whole row is met; at ss
it is 0.73 ps. The ring's FoM_osc is taken with the header filter's gate
held, so its own devices only: the vco's diode, copied 200:1 into the ring,
was almost all of the free-running ring's noise before the filter, and that
share now sits on the bias_ivco line behind the filter. FoM_PLL takes the
ring's supply current at the worst channel's lock point and 2.8 mW of budget
for the other blocks. The lift that the LMS puts on the DTC code to take up
the sampler's offset adds 0.26 to 0.39 ps rms of time error in the
noise-free edge model (failure note on the one-sided early bit), which the
jitter estimate does not carry yet.

The ring's fixed current is filtered behind the vco's diode: an 80 kOhm,
30 pF section at the header's gate (66 to 104 kHz), with a transmission
gate across the resistor that a timer started by ivco's first current holds
closed for 0.72 to 0.78 us after en, so the ring current is within 0.12% of
its settled value at the sequencer's bias wait (bias noise estimate, hand
runs of `benches/bias_settle.sp`). Runs that start the ring from rest under
uic (the ring sweep, the ring noise estimate, the loop bench's ring runs)
hold the filter's gate at its settled level with a source, because the
filter takes microseconds to settle.

What is not built or not met stands in `signoff/pending` with its figure
and reason, and CI prints it: trim_product_low at ff, the ring current's own
noise line over its 0.8 ps budget at tt and ff (design review R17 and S3),
the monitor bench, the flow, the phase-error monitor, the second circuit
fault and the layout fault, the pump mismatch seeds, the crossings, the
rerun with wires doubled and the datasheet's rows.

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
none. All 33 cases pass in the CI run of this landing. The LMS takes up a
sampler offset by lifting the DTC code on random edges (failure note on the
one-sided early bit): a 12 ps offset (S1) and the ss case with a -6 ps
offset and -1.8% of pump mismatch calibrate, and a 40 ps offset, beyond the
lift's 16 LSB, raises cal_fail. 1000 reference cycles of the loop take
about 0.5 CPU seconds with the logic in Icarus.

## Faults

Each fault is a patch in `tests/faults/` that `signoff run` applies to a
copy of the project, and the row it names must go from pass to fail.

| fault | patch | caught by |
|---|---|---|
| band_search_no_fifth_count | the band search keeps the band its four binary steps end on, without the fifth count of the neighbour (design review R7) | logic_bench (acquisition cases miss) |
| icp3_leg_weight | the icp3 leg of the pump scaling gets the 15 fins of the icp2 leg | trim_step_min (cp bench); it also moves the model's bandwidth at ss |

## Run times

Wall and CPU minutes of each bench at each corner in the CI run of this
landing (`.ci/run` in a fresh clone on a virtual machine of 8 cores, where
signoff runs benches side by side). Every ngspice run is single-threaded.
The mmd bench runs its two walks at the ring's bottom side by side, and the
loop bench its settling run beside the runs on transistors, so their CPU
minutes exceed their wall minutes. CPU minutes are the benches' own count
of their ngspice runs and, for the logic and model benches, of their Python
and Icarus processes. The ring and dtc benches print no count, and their
ngspice runs go one after another, so their CPU minutes are taken equal to
their wall minutes. Every bench prints a line as each ngspice run starts
and ends. Wall minutes run from the bench's start to its last line.

| bench (budget, CPU minutes) | tt wall / CPU | ss wall / CPU | ff wall / CPU |
|---|---|---|---|
| ring (10) | 3.1 / 3.1 | 2.9 / 2.9 | 3.2 / 3.2 |
| dtc (10) | 4.0 / 4.0 | 4.8 / 4.8 | 3.5 / 3.5 |
| mmd (10) | 8.6 / 9.3 | 9.2 / 10.0 | 7.4 / 8.0 |
| cp (10) | 1.3 / 0.9 | 1.2 / 0.8 | 2.1 / 1.4 |
| loop (30) | 21.8 / 28.9 | 19.9 / 27.0 | 23.0 / 30.5 |
| model (10) | 11.1 / 10.1 | 11.5 / 10.3 | 13.3 / 10.7 |
| logic (10, no corners) | 2.9 / 5.2 | | |
| fault band_search_no_fifth_count (logic) | 2.0 / 3.9 | | |
| fault icp3_leg_weight (cp) | 0.7 / 0.7 | 0.7 / 0.7 | 1.2 / 1.2 |

The whole `signoff run` took about 181 CPU minutes by this count and CI 31
minutes of wall time. That is over the 180 CPU minutes that keep CI within
120 minutes on a machine of two cores, and the model bench at every corner,
the mmd bench at ss and the loop bench at ff are at or over their budgets.
The same benches took less when the machine was quiet: the model bench 7.3
to 8.0 CPU minutes a corner (`signoff sim` at tt, ss and ff on this landing's blocks,
one corner at a time), and the loop bench 25.0 to 27.2 (`signoff sim` on
branch h/agree, before the header filter).
A CI run half an hour earlier, on the commit before this one (which failed
only on the icp3_leg_weight fault, mended here), took about 169 CPU minutes, with the model
bench at 8.8 to 9.3 and the loop bench at 27.2 to 30.1. CPU minutes on this
machine grow with the load that other virtual machines put on the host, and
the benches have too little margin for it. Cutting them further is open.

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
