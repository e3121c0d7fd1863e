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
| iref | input | reference current, 5 uA sunk from this pin |
| clk | input | 2.5 MHz clock; high is the sampling phase |
| rst | input | holds both integrators and clears the latch; release it with clk high, before a falling edge |
| swap | input | high for the second half of each conversion; changes on a rising clk edge |
| trim4..trim0 | input | geometric current trim, about 4 % a step, code 16 nominal |
| bs, bs_b | output | bitstream; 1 selects VBE |

## 3. Results

RESULTS_TABLE

## 4. Use

The project needs ngspice, Tcl (tclsh with tcltest), make, the IHP SG13G2
kit under PDK_ROOT, and `signoff`, the sign-off command installed on the
design machines. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

From a fresh clone:

    make channel      # the whole channel at the typical corner: prints its mean and reading
    make test         # the project's own tests

Other targets: `make sim BENCH=ota_ac CORNER=slow_cold` runs one bench at one
corner, `make signoff` runs the whole sign-off, `make scaling` refits the
temperature scaling and `make generated` checks that every generated file
matches its generator. CI runs .ci/run.

## 5. Open items

Every specification row that is not met yet, and every part that is not
built yet, is listed in signoff/pending with its best figure and reason. CI
prints that list.

## 6. Folders

| folder | content |
|---|---|
| cells/ | one SPICE subcircuit per block, and the level netlists int1_core, int2 and giatherm |
| benches/ | ngspice testbenches; benches/post/ holds the Tcl scripts that turn their records into figures |
| model/ | the fitted temperature scaling (generated) |
| scripts/ | generators of regular netlists, stimuli and the scaling fit |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | the project's own tests, with inputs in tests/cases/ |
| doc/ | design review findings and design failure notes |
