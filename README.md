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

RESULTS_TABLE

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
