# watchlock

watchlock is a 5.6 to 7.2 GHz integer-N hybrid PLL for the PHY of a wide stacked-memory interface. It multiplies a 400 MHz reference by N = 14, 16 or 18. It is a pre-layout design on the ASAP7 predictive FinFET models, at 0.7 V ±5 % and -40 to 125 °C.

The oscillator is a three-stage current-starved ring whose speed is set by one control current. A 5-bit band DAC sets the coarse range, a 9-bit fine DAC holds the frequency, and a steering source adds or removes a fixed share of the oscillator current for the length of each PFD pulse. The proportional path is therefore analog, with no loop filter capacitor, and the integral path is digital: a bang-bang detector gives one early or late decision per reference cycle to an accumulator clocked at 400 MHz, and a first-order modulator rounds it to the fine code. The feedback divider starts with a process-compensated dynamic divide-by-2 whose starving legs are trimmed at start-up, followed by a TSPC counter dividing by 7, 8 or 9.

```
ref_clk --+-------------> PFD --up/dn--> steer (en) --+ Ip = 0.12 I_osc
          |                                           v
          +----> BBPD --early--> logic --fine[8:0]--> fine DAC --+--ctl--> ring --+--> outbuf --> clk_out (20 fF)
                  ^              |     --band[4:0]--> band DAC --+                 |
                  |              |     --leg[3:0]--+                               v
                  |              |                 v                         clock driver
                  +---div_clk----+----------- /7/8/9 <-- dynamic /2 (legs) <-------+
bias (beta multiplier plus V_GS/R, flat over temperature) --> band DAC unit --> fine DAC reference
```

## Results

Every figure below names the run that made it and says whether it comes from the schematic (transistor netlists in ngspice) or the model. Nothing is extracted, because nothing analog is drawn on ASAP7. The datasheet, doc/datasheet.rst, carries the full tables.

The figures against the specification's binding rows are listed below. The loop bench figures are from direct runs of `python3 benches/loop.py --corner tt` (and `ss`, `ff`), the same script that the sign-off bench `loop` runs. The ring, divider and logic benches ran at each corner under `signoff run` in a clean clone.

| Row | Figure | Limit | Source |
|---|---|---|---|
| lock_typical | held error 4.95 ps over the last 40 reference cycles at tt | under 20 ps | schematic, loop bench at tt |
| lock | held error 4.95 ps (tt), 8.25 ps (ss), 7.29 ps (ff) | under 20 ps at every corner | schematic, loop bench at each corner |
| power | 1.77 mW at 7.2 GHz, tt | under 20 mW | schematic, loop bench at tt |
| reference_spur | -68.6 dBc (tt), -66.7 dBc (ss), -49.4 dBc (ff) | under -35 dBc | schematic, loop bench at each corner |
| range_low, range_high | 2.37 to 2.90 GHz low, 8.81 to 11.13 GHz high over every corner and temperature end | 5.6 and 7.2 GHz reached | schematic, ring bench |
| band_overlap | 23.1 % smallest (ss, 125 °C) | at least 0.1 % | schematic, ring bench |
| divider_low, divider_high | window 4.80 GHz (worst low) to 8.54 GHz (worst high), trimmed at the other temperature end | 5.3 to 7.6 GHz | schematic, divider bench |
| counter_margin | at least 2.0 at every corner | at least 1.2 | schematic, divider bench |
| logic_reset | 0 unknown outputs after reset | 0 | Icarus reset test |
| bandwidth, peaking, ramp, jitter, fine_span, model_agreement | not built yet | | listed in signoff/pending |

The lock transient at tt is plotted in doc/plots/lock_transient.png (schematic, loop bench at tt).

The ring drifts 10.0 % (tt), 13.2 % (ss) and 6.8 % (ff) from -40 to 125 °C at fixed mid codes (schematic, ring bench), far over the 4 % that the fine span was planned for. The loop bench takes 39 minutes of CPU at tt and 50 at ff, over the 25 minutes planned for it. Both are open items of the datasheet, section 5.

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. The rows that are not met yet, and every part of the specification that is not built yet, are listed in signoff/pending, which CI prints.

## Use

Two commands do all the work on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make` | the main job: the typical-corner transistor loop run, which prints its lock figures and writes doc/plots/lock_transient.png (about 40 minutes) |
| `make test` | builds the tables and the logic, runs every pytest case and `signoff run signoff/watchlock.toml` |

`bash .ci/run` installs the Python packages into build/venv (and make and the venv module from Debian), then calls `make test` and prints signoff/pending. Block benches run one corner at a time, for example `make ring CORNER=ss` or `make divider`.

## Tools

The project needs these tools on the machine: ngspice 45 with the OSDI interface and XSPICE d_cosim, Icarus Verilog 13 (iverilog and vvp), Yosys with read_slang, OpenVAF, and `signoff`, the project's sign-off command (`signoff help` describes it). The ASAP7 PDK is read from $PDK_ROOT/asap7. Python 3.11 or later with numpy, scipy, matplotlib, pytest and spicelib is installed by .ci/run.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit per block, and watchlock.sp, the top level that connects them |
| benches/ | block benches and the loop bench, Python scripts that write and run ngspice decks |
| rtl/ | the SystemVerilog logic |
| model/ | the logic's d_cosim hook, its build script and the behavioural closed loop |
| watchlock/ | the bench package: corners, rawfile reader, measurements, kit cells |
| scripts/ | the gm/ID and delay table generator |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases and the Icarus testbenches; tests/cases holds inputs written by the project |
| doc/ | the datasheet, the block sections, the design review and the design failure notes |
