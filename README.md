# idac8

idac8 is an 8-bit, 50 MS/s current-steering DAC hard macro for a microcontroller, on IHP SG13G2 with sg13_lv MOS devices only. It runs from one 1.2 V supply (1.08 to 1.32 V, -40 to 85 C) and steers 2.5 uA per LSB between two outputs, 637.5 uA at full scale, into 500 ohm in parallel with 2 pF on each side. Every unit is a cascoded PMOS source. A monitoring-bias loop holds all 255 units to a trimmed reference current: a replica unit has its drain held at the sensed common node of an active segment, and one folded-cascode OTA compares the replica current with the reference and drives the shared source gates. The full scale has a 6-bit production trim.

## Block diagram

```
  d0..d7 clk en             vref trim0..5 en
       |                        |     |
  +----v--------------+   +-----v-----v----------------------+
  | idac8_logic       |   | idac8_bias                       |
  | 4-to-15 decoder,  |   | V-to-I (OTA, rppd R0, PMOS),     |
  | 19-bit retiming   |   | 6-bit trim mirror, start-up,     |
  | register          |   | iref, ibias, vcas, vsw           |
  +----+--------------+   +----+----------+----------+-------+
       | t0..t14 b0..b3        | vsw      | vcas     | iref, ibias
  +----v--------------+        |     +----v----------v-------------------+
  | idac8_driver x19  |<-------+     | idac8_core                        |
  | make before break |              | 255 array units + replica,        |
  +----+--------------+              | idac8_ota drives vg, rs, sink,    |
       | gp, gn x19                  | vg start-up                       |
  +----v--------------+  c0..c18     +----+------------------------------+
  | idac8_switch x19  |<-----------------+   (segment nodes; c7 is the tap)
  +----+---------+----+
       |         |
     ioutp     ioutn      500 ohm || 2 pF each, outside the macro
```

## Results

All figures below come from `signoff run signoff/idac8.toml` on the schematic netlists (no layout is extracted yet), with the kit's typical and corner models; sampled rows use fixed mismatch seeds. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot (1.08 V, 85 C) and ff_cold (1.32 V, -40 C), with worst-case passives at the slow corners and best-case at the fast one.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| function_typical (code error, whole circuit) | at most 0.5 LSB | 0.028 LSB | tt | met |
| function (code error, whole circuit) | at most 0.5 LSB | 0.032 LSB | worst of 4 corners (ff_cold) | met |
| settling (full-scale step) | at most 15 ns | 8.2 ns | worst of 4 corners (ff_cold) | met |
| inl (static, no mismatch) | at most 0.25 LSB | 0.015 LSB | worst of 4 corners (ff_cold) | met |
| fs_regulation (0 to 0.32 V, after trim) | at most 0.05 % | 0.0087 % | ss_hot | met |
| sfdr (13 cycles in 128 samples) | at least 50 dB | 57.9 dB | tt | met |
| power (50 MS/s sine) | at most 2.4 mW | 0.95 mW | tt | met |
| trimmed_fs (10 seeds per process) | at most 1 % | 0.57 % | worst of tt, ss_cold, ff_cold at 27 C, 1.2 V | met |
| untrimmed_fs (reported) | none | -12.0 to +17.4 % | tt, ss_cold, ff_cold, 10 seeds each | stretch |
| unit_sigma (40 seeds) | none | 0.75 % | ss_cold | stretch |
| fs_drift (after one trim at 27 C) | at most 2 % | 0.93 % | worst of tt, ss_cold, ff_cold | stretch, met |
| loop_stability (monitoring loop) | at least 45 deg | 80.1 deg | worst of 4 corners (ss_cold) | met |
| bias_stability (V-to-I loop) | at least 45 deg | 69.2 deg | worst of 4 corners (ss_cold) | met |
| startup (enable and supply ramp) | at most 20 us | 9.8 us | worst of 4 corners (ss_hot) | met |
| fs_supply (project row, trimmed full scale against supply) | at most 0.2 % | 0.36 % | worst of tt, ss_cold, ff_cold (ss_cold) | not met, pending |
| linearity_yield, monotonic, sfdr_model, model_agreement | see limits | not measured | | the error model is not built yet |
| logic_bench, logic_reset, flow_setup, flow_hold, flow_violations | see limits | not measured | | the logic bench and flow are not built yet |

The top bench also prints the peak of the common nodes during the steps (at most 0.576 V, at ss_cold, against 0.68 V of headroom) and the vg excursion 10 ns after each full-scale step (at most 35 uV, at ff_cold, against a budget of 98 uV). The planted fault `no_vg_startup`, which removes the pull-down of the vg start-up, is caught by the startup row at ss_cold (21 us, the whole window).

![Full-scale steps](doc/top_steps.png)

![Static INL](doc/static_inl.png)

## Quick start

On a fresh machine with the tools below, build everything and run the whole circuit at the typical corner:

```
make top
```

Run the tests (unit tests of the measurements and the trim procedure):

```
make test
```

The full sign-off, which CI runs, is `bash .ci/run`. It installs the Python packages, builds from source, runs the tests, runs `signoff run signoff/idac8.toml` whole and prints `signoff/pending`.

## Sign-off

The project needs `signoff`, the installed sign-off command (`signoff help`). It runs every bench at the corners of `signoff/idac8.limits.toml`, holds each figure to its limit, and plants the faults of `signoff/idac8.toml` in a copy of the project. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has misses, and every one of them is listed with its reason in `signoff/pending`, which CI prints. Those rows, and the parts of the specification that are not built yet, are the open work.

The limits file is a byte-equal copy of the locked limits and is never edited here. `signoff/idac8.toml` adds one row of the project's own, `fs_supply`, which holds the trimmed full scale within 0.2 % (half an LSB) of its 1.2 V value at 1.08 and 1.32 V.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with OSDI | every bench |
| IHP SG13G2 PDK under `$PDK_ROOT` | sg13_lv MOS, rppd and cparasitic models, sg13g2_stdcell |
| Yosys with read_slang | synthesis of `rtl/idac8_logic.sv` |
| signoff | the sign-off |
| Python 3.11 with numpy and pytest | measurements, trim procedure, tests (`requirements.txt`, installed by `.ci/run`) |

## Cells

| Cell | File | Contents |
|---|---|---|
| idac8 | `cells/idac8.spice` | top level: `idac8_logic` and `idac8_analog`, with both loops closed |
| idac8_analog | `cells/idac8.spice` | bias, core, 19 drivers and 19 switches with estimated wire loads (`cparasitic`); vgo/vg and bvo/bvg are separate ports so that benches can break the loops |
| idac8_logic | `rtl/idac8_logic.sv` | decoder and 19-bit retiming register; `make` synthesises it onto sg13g2_stdcell and writes `build/logic/idac8_logic.spice` |
| idac8_driver | `cells/idac8_driver.spice` | complementary gate drive from 0 V to vsw that makes before it breaks |
| idac8_switch | `cells/idac8_switch.spice` | PMOS pair per segment, one 1 um finger per unit, bulk on c |
| idac8_unit | `cells/idac8_unit.spice` | M1 source 4.6u/2.3u, M2 cascode 6u/0.4u |
| idac8_ota | `cells/idac8_ota.spice` | folded-cascode OTA of the monitoring loop, NMOS input pair |
| idac8_core | `cells/idac8_core.spice` | 256 units, OTA, rs, reference sink, vg start-up; written by `scripts/write_core.py` |
| idac8_bias | `cells/idac8_bias.spice` | V-to-I (I0 = vref / 60 kOhm), trim mirror, start-up, vcas and vsw regulator |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V analog supply and ground |
| vddd, vssd | supply | 1.2 V logic supply and ground |
| d0 to d7 | input | code, straight binary, taken on the rising edge of clk |
| clk | input | 50 MHz clock |
| en | input | high to run; low turns the bias off, clears the register and leaves both outputs without current |
| vref | input | 0.6 V reference, a gate input |
| trim0 to trim5 | input | full-scale trim, static; code 32 is nominal |
| ioutp | output | code x 2.5 uA |
| ioutn | output | (255 - code) x 2.5 uA |

A code taken on a rising clock edge drives the outputs from that edge until the next one.

## Benches

| Bench | Circuit | Rows | Runs | Slowest run |
|---|---|---|---|---|
| top | whole circuit, 1 us holds of codes 0 and 255, then full-scale steps and major carries | function_typical, function, settling | 4 corners | 22.3 min (ss_cold) |
| sine | whole circuit, 8 warm-up periods and 128 periods of the test sine | sfdr, power | tt | 21.5 min |
| static | analog part, 256 codes held 100 ns each | inl | 4 corners | 15.3 min (ff_cold) |
| startup | analog part at code 255: en high with vg at 0 V, en rising at 2 us, 10 us supply ramp | startup | 4 corners | 3.8 min (ss_cold) |
| loop | analog part, monitoring loop broken between vgo and vg, codes 255 and 127 | loop_stability | 4 corners | 1.0 min (ss_cold) |
| bias | idac8_bias, V-to-I loop broken between bvo and bvg | bias_stability | 4 corners | under 5 s |
| unit | one unit against a 64-unit reference | unit_sigma | ss_cold, 40 seeds | under 5 s each |
| trim | tester trim procedure on the analog part | trimmed_fs, untrimmed_fs | 3 corners, 10 seeds | 0.6 min each |
| drift | one trim at 27 C, then -40 and 85 C at 1.08, 1.2 and 1.32 V | fs_drift, fs_supply | 3 corners | 1.5 min (ff_cold) |
| compliance | tester trim, then ioutp forced from 0 to 0.32 V | fs_regulation | ss_hot | 0.6 min |

In CI (`bash .ci/run` in a fresh clone on 8 cores, with nothing else running) the whole script took 31.8 minutes, of which the sign-off took 31.7 and its spec check 28.5. The sine run, at 21.5 minutes, starts only after the first eight top and static runs, so it sets the end of the spec check. That is about the 30 minutes that CI aims at and well inside its limit. The sign-off uses about 187 CPU-minutes, so a 2-core machine would need over 90 minutes (an estimate, not a run). The run times in the table above come from a sign-off run in the work tree that gave the same figures.

The static bench holds each of the 256 codes for 100 ns in a transient and averages the last 30 ns of each hold. A DC sweep of the codes needed gmin stepping at every driver flip and was slower. The top bench holds codes 0 and 255 for 1 us each before its steps, and the settling band and the code-error line are centred on those static levels, so a slow tail of vg cannot hide. The start-up bench takes its final value from a separate operating point with the loop running and checked, so a loop that never starts reads as the whole 21 us window. The loop and bias benches break their loops with a series voltage and a shunt current injection (Middlebrook's double injection in Tian's form) and combine the two runs into the loop gain.

## Tester trim procedure

`idac8/trim.py` is the production trim. It sets trim 32, reads the full scale, computes `round(158 x 637.5 uA / I(32)) - 126` clamped to 0 to 63, applies it and reads again. The part passes within 1 % of 637.5 uA. A reading that is not a finite current between 0.3 and 1.3 mA with a unit (A, mA, uA or nA) stops the procedure before the computed code is applied. The trim, compliance and drift benches run this procedure against the simulated part.

## Documents

- `doc/design_review.rst` lists the failing cases found in review, their fixes and the run that covers each.
- `doc/failures.rst` keeps each design failure met so far, with its cause and fix.
