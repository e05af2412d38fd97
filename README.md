# chetrim

chetrim is a 2.0 to 3.2 GHz clock-generation PLL on IHP SG13G2 for the baseband converters and the
serial interface of an automotive SiGe BiCMOS radar transceiver. It is a bang-bang digital PLL with
gear shifting around a three-stage differential CML ring DCO of npn13G2. The reference is 100 MHz,
and a CML divide-by-4 followed by a TSPC divide-by-M (M = 5 to 8) gives 2.0, 2.4, 2.8 and 3.2 GHz.

The ring's bias sets chetrim apart. Every current that tunes the ring is a multiple of one
bandgap-referenced unit current. The temperature coefficient of that unit current is trimmed by
TC[4:0], a binary-weighted array of rppd and rhigh segments in the PTAT branch, and process and band
are set by TM[7:0] through two 4-bit binary-to-thermometer decoders that drive the coarse current
DAC. The bias follows the one of the temperature-compensated relaxation oscillator in *A 70 MHz
Temperature-Compensated On-Chip CMOS Relaxation Oscillator for Mobile Display Driver ICs*
(Section II), with two changes: the parasitic vertical NPN pair became npn13G2, and the current no
longer sets a comparator's delay but the slew of an HBT CML ring, to reach GHz.

```
 ref 100 MHz ──►┌──────┐ bb (CML) ┌─────────────┐
                │ bbpd ├─────────►│ prop_switch ├──┐ sum node
        fb ────►│      ├─bb──┐    └─────────────┘  │     ┌──────┐ ──► outbuf ──► 100 Ω diff
                └──────┘     │    ┌──────────────┐ ├────►│ ring │
                             ▼    │ coarse_dac   ├─┤     └──┬───┘
                    ┌──────────┐  │ (TM, therm.) │ │        ▼
                    │  logic   ├─►├──────────────┤ │   cml_div4 ──► cml2cmos ──► tspc_divm ──► fb
                    │ (100 MHz)│  │ integral_dac ├─┘
                    └────┬─────┘  └──────▲───────┘
                         │ TC[4:0]  ┌────┴────┐
                         └─────────►│ bandgap │ unit currents to every DAC and CML tail
                                    └─────────┘
```

## Results

Every figure below is from the schematic (no layout is drawn yet) at the typical corner (tt,
2.5 V and 1.2 V, 27 °C), and names the bench that made it. The benches run with
`signoff sim signoff/chetrim.toml BENCH --corner tt`.

| Figure | Value | Specification | Source |
|---|---|---|---|
| Ring, lowest band bottom (TM 0, integral 0) | 1.004 GHz | at most 2.0 GHz | ring bench, schematic |
| Ring, highest band top (TM 255, integral 1023) | 5.105 GHz | at least 3.2, at most 7.0 GHz | ring bench, schematic |
| Ring at TM 0 and TM 255, integral at mid | 1.294 and 4.714 GHz | | ring bench, schematic |
| Ring gain K at the summing node | 13.36 MHz per unit (2 µA) | | ring bench, schematic |
| Integral DAC step | 0.630 MHz per LSB | | ring bench, schematic |
| Worst band overlap | 97.8% | at least 30% | ring bench, schematic |
| Highest npn13G2 VCE over the code sweep | 1.412 V | at most 1.6 V | ring bench, schematic |
| Ring start-up failures at TM 0 to 255 | 0 of 33 runs | | ring bench, schematic |
| Output at 3.2 GHz (TM 151, integral 507) | 3.201 GHz | | outbuf bench, schematic |
| Output duty cycle | 50.0% | 47 to 53% | outbuf bench, schematic |
| Output swing into 100 Ω differential | 344.5 mV p-p | at least 300 mV | outbuf bench, schematic |
| Output buffer power, ring and ring buffers power | 10.4 mW, 15.0 mW | | outbuf bench, schematic |
| Divider ratio errors over M = 5 to 8 at 3.2 GHz | 0 | 0 | divider bench, schematic |
| Highest input divided correctly | 12 GHz (top of the search) | at least 7 GHz | divider bench, schematic |
| Divider power, converter and TSPC power | 5.19 mW, 1.03 mW | | divider bench, schematic |
| Unit current, TC mid (16) | 10.03 µA | | bias bench, schematic |
| Unit current slope at TC 0, 16 and 31 | -1979, -1062 and -468 ppm/K | | bias bench, schematic |
| Integral DAC LSB and worst DNL | 94.25 nA, -0.0009 LSB | | bias bench, schematic |
| Proportional step per pgain code | 54.7 nA | | bias bench, schematic |
| Worst mean current of the proportional switch, pgain 3 to 255 | 7.5 nA | under 27 nA (half a pgain code) | bias bench, schematic |
| Detector static phase error | 0.44 ps | within ±15 ps | detector bench, schematic |
| Detector static phase error, 30 mismatch samples | mean 0.62 ps, 3σ -6.4 to 7.7 ps | within ±15 ps | detector bench, schematic |
| Detector clock to output, CMOS copy delay, power | 206.5 ps, 0.73 ns, 2.24 mW | | detector bench, schematic |
| Lock from 200 ps and 8 LSB below the lock code | 30 reference cycles | at most 40 | loop bench, transistors, schematic |
| Lock drops after first lock | 0 | 0 | loop bench, transistors, schematic |
| Power from both supplies at 3.2 GHz (logic not included) | 34.3 mW | at most 40 mW | loop bench, transistors, schematic |
| Highest npn13G2 VCE in the closed loop | 1.378 V | at most 1.6 V | loop bench, transistors, schematic |
| Loop bench CPU time (ngspice) | 1485 s | under 30 minutes a corner (plan) | loop bench |
| Logic outputs unknown after reset | 0 | 0 | reset bench (Icarus) |
| Worst lock over start phases of ±200 ps, integral offsets of ±8 LSB and K of 0.7 to 1.3 times nominal, M = 8 (M = 5 to 8) | 36 (41) cycles | 40 cycles | sampled model (`chetrim/model.py`, `worst_lock_over`) |

The ring bench took 532 s of ngspice CPU for 33 runs in the sign-off run of these blocks. The measured ring gain sets the loop's gains:
one pgain LSB (54 nA) is 0.36 MHz and one integral LSB 0.63 MHz. The gear ladder is 160, 32 and 11
pgain codes over 3, 12 and 7 cycles with integral steps of 0, 1.5 and 0.5 LSB a cycle, then tracking
at pgain 4 (M = 8) and 1/4 LSB a cycle. The proportional switch holds one pgain code always on to keep
its nodes biased, so every rung acts one code higher. The tracking step is then ±0.9 MHz, or ±2.8 ps of phase a
reference cycle, which stays above the 0.63 MHz of one integral LSB.

![Ring tuning at tt](plots/ring_tuning_tt.png)

## The transistor loop

The loop bench (`benches/loop.py`) runs every analog block as transistors with the logic in
d_cosim from its Verilator model, at 3.2 GHz (M = 8). The reference is a pulse source behind a kit
buffer, the pads drive 100 Ω differential, and the logic's switching outputs reach the DACs and the
proportional switch through kit buffers. The loop starts from its operating point at the presets
(TM 153, integral code 491, eight LSB below the 499 at which the open loop runs at 3.2 GHz), with the
divided clock 200 ps behind the reference, and runs 50 reference cycles at 50 time steps a ring
cycle. It locks in 30 reference cycles and holds lock to the end of the run, with the integral code
settling at 498 to 500. The run took 1485 s of ngspice CPU time at tt.

The loop is the only bench that runs at tt alone. At the slow and fast corners the ring bench covers
0.785 to 3.638 GHz and 1.30 to 6.938 GHz with 97.9% band overlap, the detector's static phase error is
+6.1 and -2.8 ps, and the divider divides correctly up to 8.875 GHz and 12 GHz. The output buffer
gives 50.0% duty at every corner, but its swing at the slow corner is 261 mV p-p, below the
specification's 300 mV, and its duty under mismatch spreads beyond 47 to 53% there. These figures are
schematic, from one sign-off run of the benches at all three corners.

![Lock transient at tt](plots/lock_tt.png)

## Status

This is the first loop. Every block exists as first-cut transistors and is checked at tt, and the
ring, detector and output buffer benches also run at the slow and fast corners. Nothing is drawn.
`signoff/pending` lists every row that is missed or not built and every part of the specification
not built yet, among them the band search, loss of lock, the register block, the model bench, the
drift, dither and logic benches, the logic's flow, the layout, the faults and the datasheet.

## Use

The loop at the typical corner (transistors, logic in d_cosim):

    make loop

The tests:

    make test

The sign-off needs `signoff`, a tool installed on the project's machines, which judges every row of
the specification from the benches in `signoff/chetrim.toml` (`make signoff` runs it whole). Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending` with its reason.

The machine needs ngspice with XSPICE and its Verilator script `vlnggen`, Verilator, Icarus Verilog,
the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3 with NumPy and pytest (`.ci/run` installs what is
missing). `make cosim` builds the logic's Verilator model for ngspice into `build/cosim/`.

## Layout of the repository

| folder | contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block, and `chetrim_analog.sp`, which wires them |
| `rtl/` | the logic in SystemVerilog and its d_cosim wrapper |
| `benches/` | the command benches that signoff runs, one a row group |
| `chetrim/` | deck assembly, waveform measurements, the netlist walker and the sampled loop model |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, the Icarus logic tests under `tests/logic/` |
| `tools/` | plot scripts |
| `doc/` | design review, design failures |
