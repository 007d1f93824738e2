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

RESULTS_TABLE

Only `SIGNOFF PASS` on the last line of `signoff run` is signed off. The rows that are not met yet, and every part of the specification that is not built yet, are listed in signoff/pending, which CI prints.

## Use

Two commands do all the work on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make` | the main job: the typical-corner transistor loop run, which prints its lock figures and writes doc/plots/lock_transient.png (about 30 minutes) |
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
