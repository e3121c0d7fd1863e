# giatherm

giatherm is an on-die temperature-sensor hard macro for IHP SG13G2. A bipolar
front end (an npn13G2 pair at a 1:8 current ratio) produces VBE and ΔVBE, and
a second-order charge-balancing delta-sigma modulator on sg13_lv devices turns
their ratio into a bitstream. A counter reads the bitstream over 4096 cycles
into a 13-bit count, scaled linearly to temperature and trimmed at one
point. The macro works from 1.08 to 1.32 V and from -40 to 85 C at a 2.5 MHz
clock.

## 1. Block diagram

The signal flows from left to right.

    iref ─► bias ─────────────────┬──────────────┬────────────┐
    trim[4:0] ─► front_end        │              │            │
    swap ──► (npn pair 1:8)       ▼              ▼            │
                vbe_l, vbe_h ─► int1_core ─ v1 ─► int2 ─ v2 ─► comparator ─► bs, bs_b
                                  ▲    ▲                        │
    clk ─► phase_gen ─ p1 p1d p2 p2d ──────────────────────────┘ strobe
    rst ──────────────────────────┘   bs picks the int1 branch in p2

The first integrator samples both of its branches in every p1 with
bottom-plate switching (the OTA-side plates open on the advanced phase, so
the input-side gates cannot change the stored charge). In p2, bs connects
either the VBE branch or the α·ΔVBE branch (α = 10 as a ratio of unit MIM
counts) to the summing nodes. `swap` is high for the second half of a
conversion. It exchanges the npn pair, inverts the first integrator's input
connections and inverts the comparator's sense, so npn mismatch and OTA
offset cancel to first order.

## 2. Ports

The macro's top level is the subcircuit `giatherm` in cells/giatherm.spice.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iref | input | reference current, 5 uA sunk from this pin; the ripple row holds with 2 pF on the line from the reference to vss, and 5 pF leaves it at its limit, so a longer line must be buffered near the macro |
| clk | input | 2.5 MHz clock; high is the sampling phase |
| rst | input | holds both integrators and clears the latch; release it with clk high, before a falling edge |
| swap | input | high for the second half of each conversion; changes on a rising clk edge |
| trim4..trim0 | input | geometric current trim, about 4 % a step, code 16 nominal |
| bs, bs_b | output | bitstream; 1 selects VBE |

## 3. Results

The tables below are spec/table.md of the two sign-off configurations, from
one run of .ci/run on a fresh clone of commit a132dd8 (2026-12-26, 40
minutes on 8 cores, 289.2 CPU-minutes against a budget of 185 for this
stage). The drawn core's configuration ended in SIGNOFF PASS, and the
models configuration in SIGNOFF OPEN, with only the charge-balance row and
the logic rows open. The commits after that run change documents, the
pending list and the ripple bench's tests.

In the models configuration the first-integrator core is simulated from its
flat extraction wherever a bench takes the whole core (channel,
channel_model, ripple, startup, int1_settle, charge_balance and the model's
parameter runs), and int1_loop simulates the four drawn leaves from their
own extractions plus the wiring between them. The other blocks are
schematics with estimated wire loads, and signoff labels every row "on the
schematic". The temperature-error rows come from the real-number model,
whose parameters are simulated by the same command at each corner and
sample. "Worst" is the worst corner or mismatch sample of the typical,
slow_cold and fast_hot runs.

In short: the whole channel reads within 2.94 C untrimmed at every corner
and agrees with the model within 0.008 in its 256-cycle mean and within
6e-5 in each swap half's charge balance; the ripple row holds at every 20 ns
phase of the 1 MHz ripple and with supply steps 3 and 5 ns before p1 and p2
fall, with the bitstream from the transistor comparator (49.80 dB at worst,
a supply fall 3 ns before p1 falls at slow_cold sample 5); on the model the
error after one-point trim is 0.40 to 0.89 C over all 18 runs, against
2.0 C; the drawn core's charge ratio is 0.00067 to 0.00086 above its DC
front end, against the project's 0.0005; and the run needs 289
CPU-minutes, more than two cores finish in the CI's 120 minutes
(signoff/pending, ci_cpu_budget).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| front-end PMOS mirror output headroom at the highest trim code, on the schematic | at least 100 | 136.8 | mV | slow_cold | 136.8 | 136.8 | met on the schematic |
| OTA open-loop differential DC gain with its CMFB, extracted once the core is drawn | at least 60 | 73.608 | dB | fast_hot | 73.608 | 74.546 | met on the schematic |
| first integrator differential loop under integrating-phase load, extracted once drawn | at least 55 | 86.117 | deg | fast_hot | 86.117 | 88.884 | met on the schematic |
| first integrator CMFB loop with its capacitors in the integrating-phase connection, extracted once drawn | at least 45 | 88.305 | deg | slow_cold | 88.305 | 91.848 | met on the schematic |
| first integrator within 0.1% of a 0.4 V differential output step, extracted once drawn | at most 180 | 131.16 | ns | fast_hot | 126.23 | 131.16 | met on the schematic |
| input-referred per-sample integrator error below a 50 mV, 1 MHz square VDD ripple through 10 ohm, worst mismatch sample, on the schematic | at least 45 | 49.8 | dB | slow_cold sample 5 | 49.8 | 55.08 | met on the schematic |
| stretch goal of the same figure | at least 60 | 49.8 | dB | slow_cold sample 5 | 49.8 | 55.08 | missed on the schematic (stretch) |
| untrimmed 256-cycle reading with the fixed linear scaling against the simulated temperature | at most 10 | 2.937 | C | typical | 2.937 | 2.937 | met on the schematic |
| the same reading at every corner, at the corner's own temperature | at most 10 | 2.937 | C | typical | 0.095 | 2.937 | met on the schematic |
| average supply current of the whole channel while converting, on transistors | at most 180 | 130.73 | uA | typical | 130.73 | 130.73 | met on the schematic |
| 256-cycle bitstream mean on transistors against the model's, fixed sensor input at 27 C | at most 0.02 | 0.0078125 |  | typical temp=27 | 0 | 0.0078125 | met on the schematic |
| second integrator differential loop under integrating-phase load | at least 55 | 82.427 | deg | fast_hot | 82.427 | 87.811 | met on the schematic |
| second integrator CMFB loop with its capacitors in the integrating-phase connection | at least 45 | 91.454 | deg | slow_cold | 91.454 | 92.269 | met on the schematic |
| from a 10 us supply ramp with every capacitor discharged until both integrator output common modes are within 20 mV of their final values and the bitstream toggles | at most 20 | 15.202 | us | fast_hot | 14.803 | 15.202 | met on the schematic |
| worst error from -40 to 85 C after one-point trim, on the model with parameters from this corner and mismatch sample | at most 2 | 0.888 | C | slow_cold sample 1 | 0.401 | 0.888 | met on the schematic |
| stretch goal of the same figure | at most 1 | 0.888 | C | slow_cold sample 1 | 0.401 | 0.888 | met on the schematic (stretch) |
| failed checks of the counter, trim and model bench | at most 0 |  |  |  |  |  | not measured |
| outputs that are unknown after reset | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed logic | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic | at least 0 |  | ns |  |  |  | not measured |
| detailed-route violations of the routed logic | at most 0 |  |  |  |  |  | not measured |
| p1 falling to p1d falling, so the OTA-side plates open first | at least 1.5, at most 5 | 2.8415 | ns | fast_hot | 2.8415 | 3.3495 | met on the schematic |
| p2 falling to p2d falling | at least 1.5, at most 5 | 2.8387 | ns | fast_hot | 2.8387 | 3.3464 | met on the schematic |
| p1d falling to p2 rising | at least 2, at most 8 | 4.0154 | ns | fast_hot | 4.0154 | 4.999 | met on the schematic |
| p2d falling to p1 rising | at least 2, at most 8 | 4.0402 | ns | fast_hot | 4.0402 | 5.0492 | met on the schematic |
| p2d rising to p2 falling | at least 182 | 189.18 | ns | slow_cold | 189.18 | 190.99 | met on the schematic |
| strobe rises after p2 falls, when v1 and v2 are final | at least 0.2 | 0.5495 | ns | fast_hot | 0.5495 | 1.0266 | met on the schematic |
| strobe rises before p1 rises and resets the adder | at least 3 | 6.3294 | ns | fast_hot | 6.3294 | 7.369 | met on the schematic |
| strobe falls before p1 rises, so the adder's reset cannot flip a decision | at least 0 | 0.2137 | ns | fast_hot | 0.2137 | 0.4438 | met on the schematic |
| strobe rising to bs settled, 1 mV input | at most 20 | 6.0018 | ns | slow_cold | 0.852 | 6.0018 | met on the schematic |
| wrong decisions at +-1 mV, swap low and high | at most 0 | 0 |  | typical | 0 | 0 | met on the schematic |
| bs settled before the next p2 rises | at least 25 | 177.02 | ns | fast_hot | 177.02 | 178.77 | met on the schematic |
| difference of the swap-low and swap-high half means of the 256-cycle run | at most 0.016 | 0.0078125 |  | typical | 0.0078125 | 0.0078125 | met on the schematic |
| first-integrator charge ratio from its steps against the same deck's DC front end with alpha = 10, mean of the swap halves | at most 0.0005 | 0.000858 |  | fast_hot | 0.000665 | 0.000858 | missed on the schematic |
| charge-balance mu of each swap half from the transistors' first-integrator steps against the model's, at 27 C | at most 0.0008 | 5.5e-05 |  | slow_cold temp=27 | 4.3e-05 | 5.5e-05 | met on the schematic |

The drawn core's configuration (signoff/int1_core.toml) also passes DRC, LVS
and extraction on the core and its four leaves, and its planted layout fault.
Its settling row runs int1_settle on the whole extracted core, with bias,
references, phase generator and int2 network as schematics around it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first-integrator core, drawn | at most 30000 | 27380 | um2 | the bounding box of int1_core | 27380 | 27380 | met |
| first integrator within 0.1% of a 0.4 V differential output step, extracted core | at most 180 | 131.16 | ns | fast_hot | 126.23 | 131.16 | met |

The project's own rule script (`make rules`) counts no LU.b or wide-metal
spacing violation on the drawn core in the same run.

## 4. Use

The project needs ngspice, Icarus Verilog 13 (iverilog and vvp, for the
model), Magic, KLayout with its Python module, Tcl (tclsh with tcltest),
make, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the sign-off command
installed on the design machines. Only a run
whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is listed in signoff/pending.

From a fresh clone:

    make channel      # the whole channel at the typical corner
    make test         # the project's own tests

`make channel` draws the first-integrator core first when build/layout/ is
missing or older than its sources (about 15 s), since the drawn leaves are
simulated from their extraction. The channel then runs 271 clock cycles on
one thread in about 17 minutes and prints its figures: the count of ones,
the bitstream mean of each swap half, the reading with the fixed scaling,
its error against the simulated temperature, the supply current and the
peak integrator swings, followed by the rows they answer. `make test` runs
the project's tcltest files in a few seconds.

Other targets: `make sim BENCH=ota_ac CORNER=slow_cold` runs one bench at one
corner, `make model-error CORNER=typical SAMPLES=6` the temperature error on
the model, `make channel-model` the whole channel against the model, `make
signoff` the models configuration, `make layout` the drawn core alone, `make
rules` the project's LU.b and wide-metal spacing count on it, `make scaling`
refits the temperature scaling on the model, `make clock` rewrites the
benches' clock and time-step grid, `make generated` checks that every
generated file matches its generator, `make layout-png` redraws the picture
of the core, and `make crossings` runs the block benches at the corner
crossings (outside CI, results in doc/crossings.rst). CI runs .ci/run, which
signs off both configurations in signoff/ and prints the CPU minutes it used.

## 5. Open items

Every specification row that is not met yet, and every part that is not
built yet, is listed in signoff/pending with its best figure and reason. CI
prints that list.

## 6. Folders

| folder | content |
|---|---|
| cells/ | one SPICE subcircuit per block, and the level netlists int1_core, int2 and giatherm |
| benches/ | ngspice testbenches; benches/post/ holds the Tcl scripts that turn their records into figures, benches/crossings/ the crossing corners |
| layout/ | the Magic script that draws the first-integrator core, the extraction of its wiring between leaves for int1_loop, the project's rule script and the picture script |
| model/ | the real-number SystemVerilog model of the front end and modulator, its notes, and the temperature scaling fitted on it (generated) |
| trim/ | the one-point trim procedure and the model's runner |
| scripts/ | generators of regular netlists, stimuli and the scaling fit |
| signoff/ | the two sign-off configurations (models, and the drawn core), the locked limits and the pending list |
| tests/ | the project's own tests, with inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | design review findings, design failure notes, corner crossings and the core's picture |
