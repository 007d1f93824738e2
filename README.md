# watchlock

watchlock is a 5.6 to 7.2 GHz integer-N hybrid PLL for the PHY of a wide stacked-memory interface. It multiplies a 400 MHz reference by N = 14, 16 or 18. It is a pre-layout design on the ASAP7 predictive FinFET models, at 0.7 V ±5 % and -40 to 125 °C.

The oscillator is a three-stage current-starved ring whose speed is set by one control current. A 5-bit band DAC sets the coarse range, a 9-bit fine DAC holds the frequency, and a steering source adds or removes a fixed share of the oscillator current for the length of each PFD pulse. The proportional path is therefore analog, with no loop filter capacitor, and the integral path is digital: a bang-bang detector gives one early or late decision per reference cycle to an accumulator clocked at 400 MHz, and a first-order modulator rounds it to the fine code. The feedback divider starts with a process-compensated dynamic divide-by-2 whose starving legs are trimmed at start-up, followed by a TSPC counter dividing by 7, 8 or 9.

```
ref_clk --+-------------> PFD --up/dn--> steer (en) --+ Ip = 0.115 I_osc
          |                                           v
          +----> BBPD --early--> logic --bin[4:0], unit[14:0]--> fine DAC --+--ctl--> ring --+--> outbuf --> clk_out (20 fF)
                  ^              |     --band[4:0]-------------> band DAC --+                 |
                  |              |     --leg[3:0]--+                                          v
                  |              |                 v                                    clock driver
                  +---div_clk----+----------- /7/8/9 <-- dynamic /2 (legs) <------------------+
bias (beta multiplier plus V_GS/R, sloped to cancel the ring's drift) --> band DAC unit --> fine DAC reference
```

## Results

Every figure below names the run that made it and says whether it comes from the schematic (transistor netlists in ngspice) or the model. Nothing is extracted, because nothing analog is drawn on ASAP7. The datasheet, doc/datasheet.rst, carries the full tables.

The whole transistor loop's held error moves by 1.04 ps between a 2 ps and a 1 ps step ceiling at tt, over the plan's 0.5 ps, and the 1 ps run takes 41 minutes of CPU, so the loop bench makes the specification's two runs in its place: settling runs from the 100 ps step of either sign with a behavioural oscillator and dividers fitted at the corner, every other block transistors, and short runs on transistors alone started in lock, one 5 ps off the reference-late settling run's error for the spur and the power and two stepped 20 ps each way for the model's agreement (datasheet, section 4.1). Every figure in the table is from the sign-off benches (`benches/loop.py`, `benches/model.py`, `benches/ring.py`, `benches/divider.py`, `benches/mismatch.py`, `benches/detectors.py`, `benches/logic.py`) at each corner and temperature end in the clean-clone CI of 55f0bef, except where a row names another run (datasheet, section 5).

The figures against the specification's rows are listed below.

| Row | Figure | Limit | Source |
|---|---|---|---|
| lock_typical | held error 4.62 ps over the last 40 reference cycles at tt, from the reference 100 ps early (2.48 ps from the reference 100 ps late) | under 20 ps | settling runs from both signs of the step (behavioural oscillator and dividers, other blocks schematic), loop bench at tt |
| lock | held error 4.62 ps (tt), 6.30 ps (ss), 3.14 ps (ff), each from the reference 100 ps early, the worse sign at every corner; 2.48, 5.99 and 2.91 ps from the reference 100 ps late; no slip from either sign; the whole transistor run at ss holds 4.61 ps from the reference late and 2.77 ps from the reference early (make loop-full, datasheet section 4.1.4) | under 20 ps at every corner | settling runs from both signs, loop bench at each corner |
| reference_spur | -57.6 dBc (tt), -54.9 dBc (ss), -54.4 dBc (ff) at a 2 ps ceiling; -41.5 dBc at ff at 1 ps with the first steering source (development machine) | under -35 dBc | schematic, transistor run from lock at -5 ps, loop bench |
| power | 1.83 mW at 7.2 GHz, tt | under 20 mW | schematic, transistor run from lock at -5 ps, loop bench at tt |
| range_low, range_high | 2.47 to 2.70 GHz low, 9.29 to 10.50 GHz high over every corner and temperature end | 5.6 and 7.2 GHz reached | schematic, ring bench |
| band_overlap | 21.6 % smallest (ss, 125 °C) | at least 0.1 % | schematic, ring bench |
| divider_low, divider_high | window 4.758 GHz (worst low) to 8.639 GHz (worst high), trimmed at the other temperature end | 5.3 to 7.6 GHz | schematic, divider bench |
| counter_margin | at least 2.0 at every corner | at least 1.2 | schematic, divider bench |
| logic_bench | 0 failed of 787 checks | 0 | logic bench closed around a real-valued loop model in Icarus |
| logic_reset | 0 unknown outputs after reset | 0 | Icarus reset test |
| fine_span | fine span over twice the excursion at fixed codes plus a band step, on the worse of the bands serving 5.6 and 7.2 GHz: 2.96 (tt), 3.31 (ss), 2.50 (ff) | at least 1 | model bench, fitted to schematic block runs at each corner, the ring at six temperatures from -40 to 125 °C |
| bandwidth | 9.48 to 11.50 MHz over every corner, σ_t of 1 and 0.5 ps, boost at its default and disabled | 6 to 12 MHz | model bench |
| peaking | 0.59 dB at worst (ss) | under 1.5 dB | model bench |
| ramp_slips | 0 in every ramp, -40 to 125 °C and back in 100 µs at N = 14 and 18 | 0 | model bench |
| ramp_error | 4.75 ps at worst (ss), on the ring's curve through six temperatures | under 50 ps | model bench |
| model_agreement | 11.97 % (tt), 12.24 % (ss), 13.98 % (ff): the larger of the model against the transistor runs stepped 20 ps each way from lock (4.36, 8.06 and 3.22 %, from β up and down) and against the reference-late settling run (11.97, 12.24 and 13.98 %); against the whole transistor run on the 100 ps step from the reference late 2.24 % at ss (make loop-full), and 1.66 and 2.62 % at tt and ff on the netlist before the PFD's start hold (datasheet section 4.1.4) | under 20 % | loop bench at each corner, model against schematic runs |
| cold_start (own row) | no cold start at N = 14, 16 or 18 misses LOCK or raises CAL_FAIL or SEARCH_FAIL, at any corner | 0 | model bench |
| pfd_first_pulse (own row) | 0 of 16 enable times give a wrong first steered pair at tt, ss and ff: net 102 to 107 ps with the reference 100 ps early and -102 to -103 ps with it 100 ps late | 0 | schematic, detectors bench (`--enable-only`) |
| jitter, jitter_stretch, supply_jitter | not built yet | | listed in signoff/pending |
| mismatch_spur | -41.63 dBc, worst of 20 seeded threshold draws at tt (seed 9) | under -35 dBc | mismatch bench, model run from lock with each seed's offsets measured on schematic blocks |
| fine_monotonic | -0.4926 LSB, worst DNL of 20 seeds | above -1 LSB | mismatch bench, schematic DAC point |
| route_violations, slack_slow, slack_fast | not built yet | | listed in signoff/pending |

The bias gives the unit current a slope of 10.9 to 12.3 % from -40 to 125 °C, so D, the difference of the ring's frequency at fixed codes between -40 and 125 °C, is at most 1.81 % (tt), 3.18 % (ss) and 3.09 % (ff) on every band that serves 5.6 to 7.2 GHz, against a target of 4 % (schematic, ring bench at -40 °C). Between the ends that frequency falls to a minimum near 60 °C and climbs again, by 4.10 % (tt), 3.85 % (ss) and 4.34 % (ff) from its lowest to its highest, and by up to 0.155 % a microsecond on the specified ramp between 95 and 125 °C. The integral path steps 16 Ki a cycle once a run of equal decisions passes 48, which slews 2.26 to 2.34 times as fast as that (same runs, doc/logic.rst, section 6). Before that step the model, whose ring now follows the curve at six temperatures, read ramp errors of up to 428 ps (doc/failures.rst, F56).

The lock transients at tt, from both signs of the step, are plotted in doc/plots/lock_transient.png (loop bench at tt). The tuning curves at every corner and temperature end are in doc/plots/tuning_curves.png (ring bench).

With the wire load of every local net doubled (`make wireload`, datasheet section 4.5) the loop holds lock, spur and power at every corner, but the divider's window at ff, -40 °C starts at 5.372 GHz, over 5.3 GHz, because start-up transients outlast the bench's settling (doc/failures.rst, F52), and at the crossing of ff with R and C at 1.2 the ring reaches only 6.857 GHz (`make crossings`, section 4.6). Both are open in signoff/pending.

The PFD is held as in reset while the proportional path is off and released only with both clocks low, so that the loop starts the short way from either sign of the step (doc/detectors.rst, section 1). Before that hold, the loop slipped a reference cycle from the reference 100 ps early at every corner (doc/failures.rst, F54).

The clean-clone CI of 6d1d0d8 took 42.9 minutes on 8 cores, and its benches and faults 237.1 minutes of CPU, over the 160 minutes that keep it within 120 minutes on 2 cores (datasheet, section 5; signoff/pending, ci_cpu_margin).

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. The rows that are not met yet, and every part of the specification that is not built yet, are listed in signoff/pending, which CI prints.

## Use

Two commands do all the work on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make` | the main job: the loop bench at the typical corner, which prints a line as each stage starts (preset, model run, settling runs, model runs stepped from lock, runs from lock, model comparison), then its lock figures, and writes doc/plots/lock_transient.png (about 40 minutes of CPU in the clean-clone CI of 55f0bef) |
| `make test` | builds the tables and the logic, runs every pytest case and `signoff run signoff/watchlock.toml` |

Both create build/venv from requirements.txt the first time and run every Python step from it. `bash .ci/run` installs make, pip and the venv module from Debian, then calls `make test` and prints signoff/pending. Block benches run one corner at a time, for example `make ring CORNER=ss` or `make divider`. `make loop-full CORNER=tt` runs the whole loop on transistors from the 100 ps step of each sign in two threads, 24 to 30 minutes of CPU a sign. `make wireload` runs every bench at tt, ss and ff with the wire load on every local net doubled, `make crossings` runs each block's shortest bench at the crossings of the ranges, and `make mismatch` runs the seeded mismatch bench at tt; the first two record their figures in build/wireload and build/crossings, and `python3 scripts/corner_table.py` prints the datasheet's tables from them. `make tb TB=ring` runs one testbench file of benches/ alone at tt, and refuses a file that includes a piece that its bench writes at each run, such as tb_loop.sp.

## Tools

The project needs these tools on the machine: ngspice 45 with the OSDI interface, XSPICE d_cosim and its vlnggen script, Icarus Verilog 13 (iverilog and vvp), Verilator, Yosys with read_slang, OpenVAF, and `signoff`, the project's sign-off command (`signoff help` describes it). The ASAP7 PDK is read from $PDK_ROOT/asap7. Python 3.11 or later with its venv module is needed, and `make` installs numpy, scipy, matplotlib, pytest and spicelib into build/venv.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, and watchlock.sp, the top level that connects them |
| benches/ | the testbench files of every bench (tb_*.sp), and the Python benches that set them, sweep, fit and measure; the loop, model and mismatch benches |
| rtl/ | the SystemVerilog logic |
| model/ | the phase-domain model (Verilog-A oscillator, loop deck, logic wrapper), the logic's d_cosim hook, its build script and the behavioural closed loop |
| watchlock/ | the bench package: corners, ngspice runs and their log checks, rawfile reader, measurements, kit cells, and the figures that the loop and model benches judge |
| scripts/ | the gm/ID and delay table generator, the wire-load and crossing runs and their tables, the tuning-curve plot and the testbench runner |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases and the Icarus testbenches; tests/cases holds inputs written by the project |
| doc/ | the datasheet, the block sections, the design review and the design failure notes |
