# chetrim

chetrim is a 2.0 to 3.2 GHz clock-generation PLL on IHP SG13G2 for the baseband converters and the
serial interface of an automotive SiGe BiCMOS radar transceiver. It is a bang-bang digital PLL with
gear shifting around a three-stage differential CML ring DCO of npn13G2. The reference is 100 MHz,
and a CML divide-by-4 followed by a TSPC divide-by-M (M = 5 to 8) gives 2.0, 2.4, 2.8 and 3.2 GHz.

The ring's bias sets chetrim apart. Every current that tunes the ring is a multiple of one
bandgap-referenced unit current. The temperature coefficient of that unit current is trimmed by
TC[4:0], a binary-weighted array of rhigh segments beside a fixed rhigh and rppd part in the PTAT
branch, and process and band are set by TM[7:0] through two 4-bit binary-to-thermometer decoders
that drive the coarse current DAC. The bias follows the one of the temperature-compensated
relaxation oscillator in *A 70 MHz Temperature-Compensated On-Chip CMOS Relaxation Oscillator for
Mobile Display Driver ICs* (Section II), with two changes: the parasitic vertical NPN pair became
npn13G2, and the current no longer sets a comparator's delay but the slew of an HBT CML ring, to
reach GHz.

```
 ref 100 MHz ──►┌──────┐ bb (CML) ┌─────────────┐
                │ bbpd ├─────────►│ prop_switch ├──┐ sum node
        fb ────►│      ├─bb──┐    └─────────────┘  │     ┌──────┐ ──► outbuf ──► 100 Ω diff
                └──────┘     │    ┌──────────────┐ ├────►│ ring │
                             ▼    │ coarse_dac   ├─┤     └──┬───┘
  registers ◄──────►┌──────────┐  │ (TM, therm.) │ │        ▼
                    │  logic   ├─►├──────────────┤ │   cml_div4 ──► cml2cmos ──► tspc_divm ──► fb
                    │ (100 MHz)│◄─┤ integral_dac ├─┘                   count[10:0], ovf ◄─┘
                    └────┬─────┘  │ (11 bits)    │
                         │ TC[4:0]└──────▲───────┘
                         │          ┌────┴────┐
                         └─────────►│ bandgap │ unit currents to every DAC and CML tail
                                    └─────────┘
```

## Operation

After reset the logic enables the bias and waits a programmable time, then searches TM by
successive approximation on a count of the ÷4 clock: 16-cycle windows for TM[7:3], 64-cycle windows
for TM[2:0] and a final 128-cycle count. The slope of f(TM) is measured from the first two windows,
which lie 64 TM units apart, and the final count's error corrects TM through it and presets the
11-bit integral code with the remainder (one TM unit is 2048/48 integral LSB). The counter in
`tspc_divm` has a sticky overflow bit, which reads as too fast in every window and as a failure in
the final count. The dividers are then released on a reference edge and the loop steps down a gear
ladder whose rungs end after a set number of detector reversals, with a cycle cap, into tracking.

| Rung | pgain | Integral step (1/8 LSB a cycle) | Ends after | Cap (cycles) |
|---|---|---|---|---|
| 0 | 160 | 0 | 1 reversal | 24 |
| 1 | 24 | 24 | 6 reversals | 16 |
| 2 | 8 | 8 | 2 reversals | 12 |
| tracking | round(4·M/8) | 4 | | |

Lock is flagged when the detector's longest run stays at most 3 for 8 tracking cycles. After the
first lock, loss of lock is flagged when the integral code reaches a rail, when the detector stays
one-sided for 32 cycles, or when a 64-cycle count of the ÷4 clock differs from 64·M by more than 2;
it clears lock, restarts the search and is counted. A lock timeout of 92 cycles after each closing
retries the search, and after two retries the failure flag is set. A search that ends at TM 0 still
too fast, at 255 still too slow, or with an integral preset outside the DAC's range also sets the
failure flag, and the loop stays open with the integral code at mid-scale. Any write to TC, M or a
preset and any start command clears lock and restarts the sequence.

### Start-up sequence

| State | Code | Outputs | Leaves when |
|---|---|---|---|
| START | 0 | presets, dividers held | next edge |
| BIAS | 1 | en = 1 | BIAS_WAIT cycles |
| SEARCH | 2 | TM trials, counter gated | eight windows |
| FINAL | 3 | TM found | 128-cycle count |
| COMPUTE | 4 | | 27 cycles |
| CLOSE | 5 | TM and integral preset | settle cycles |
| LADDER | 6 | div_rst_n = 1, rungs | rung 2 ends |
| TRACK | 7 | tracking gains, lock | loss of lock or timeout |
| FAIL | 8 | integral code 1024, dividers held | start, or a write that restarts |

In preset mode the sequence goes from START to CLOSE with the TM and integral presets. With track
mode as well, CLOSE goes straight to TRACK with the loss-of-lock rules armed, and lock is flagged by
the usual rule; a loss or a timeout then closes again through the ladder. In that mode the pgain lines
show the tracking pgain (the TRACK register's value scaled by M) from reset through START and CLOSE, so
no proportional line switches when tracking begins. Every other closing holds pgain at 0 until its first
rung. Track mode alone does nothing.

### Registers

The register port is synchronous (write enable, 4-bit address, 32-bit data, combinational read).
The TC, M, TM and integral presets and the preset and track modes read their strap inputs until first
written.

| Address | Name | Bits | Reset | Meaning |
|---|---|---|---|---|
| 0x0 | CONTROL | [0] start (write 1), [1] preset_mode, [2] track_mode | 0, strap, strap | start restarts the sequence; preset mode skips the bias wait and the search; track mode with preset mode closes straight into tracking, and a write that changes it restarts |
| 0x1 | TC | [4:0] | strap | temperature-coefficient trim; a write restarts |
| 0x2 | M | [1:0] | strap | M = 5 + m; a write restarts |
| 0x3 | TM_PRESET | [7:0] | strap | a write restarts |
| 0x4 | INT_PRESET | [10:0] | strap | a write restarts |
| 0x5 | BIAS_WAIT | [15:0] | 100 | reference cycles |
| 0x6 | SEARCH | [2:0] coarse, [6:4] fine and [10:8] final window as log2 cycles, [15:12] settle, [19:16] retries, [31:24] timeout margin | 4, 6, 7, 2, 2, 32 | |
| 0x7 to 0x9 | RUNG0 to RUNG2 | [7:0] pgain, [15:8] step, [19:16] reversals, [31:24] cap | the ladder above | |
| 0xA | TRACK | [7:0] pgain at M = 8, [15:8] step | 4, 4 | |
| 0xB | STATUS | [0] lock, [1] loss of lock, [2] fail, [6:3] state, [8:7] gear, [23:16] loss count, [27:24] retries used | 0 | read only |
| 0xC | RESULT | [7:0] TM found, [18:8] integral code | 0 | read only |

## Results

Each figure names the run that made it and comes from the schematic (nothing is drawn yet) or from
the sampled model. Runs named `signoff sim` are `signoff sim signoff/chetrim.toml BENCH --corner X`.

| Figure | tt | slow | fast | Specification | Source |
|---|---|---|---|---|---|
| Ring, lowest band bottom and highest band top | 0.995 and 5.082 GHz | 0.849 and 4.051 GHz | 1.212 and 6.354 GHz | at most 2.0, at least 3.2 and at most 7.0 GHz | `signoff sim` ring, schematic |
| Worst band overlap, highest npn13G2 VCE | 97.89%, 1.381 V | 98.00%, 1.234 V | 97.92%, 1.457 V | at least 30%, at most 1.6 V | `signoff sim` ring, schematic |
| Free-running f(TM) at integral mid, TM 0 and 255 | 1.274 and 4.618 GHz | 1.081 and 3.720 GHz | 1.557 and 5.774 GHz | | characterisation of the schematic in the model bench (`signoff sim` model of this release) |
| Ring gain at the summing node | 13.11 MHz per unit | 10.35 | 16.53 | | characterisation of the schematic in the model bench (`signoff sim` model of this release) |
| Integral DAC step, 11-bit LSB | 0.323 MHz (47.6 nA) | 0.269 MHz (43.3 nA) | 0.389 MHz (53.8 nA) | | characterisation of the schematic in the model bench (`signoff sim` model of this release) |
| Integral DAC worst DNL and INL | -0.116 and 0.119 LSB | -0.141 and -0.181 | -0.114 and 0.101 | | `signoff sim` dac, schematic |
| Integral DAC, neighbouring codes alternating every 10 ns, worst mean error | 0.057 LSB | 0.061 LSB | 0.105 LSB | at most 0.25 LSB (project row) | `signoff sim` dac, schematic |
| Integral DAC, carry step settled within 0.25 LSB | 1.42 ns | 3.16 ns | 1.17 ns | at most 2 ns (project row) | `signoff sim` dac, schematic |
| Proportional step, always-on share | 0.373 MHz a code, 1.12 codes | 0.309, 1.27 | 0.452, 1.08 | | characterisation of the schematic in the model bench (`signoff sim` model of this release) |
| Proportional switch charge-equivalent delay, worst over pgain | 0.56 ns | 0.69 ns | 0.44 ns | at most 1.5 ns (project row) | sign-off run, prop bench, schematic |
| Proportional switch mean with bb toggling, worst over pgain | 19.8 nA | 18.1 nA | 22.6 nA | at most 27 nA (project row) | sign-off run, prop bench, schematic |
| Proportional switch static mean, worst over pgain | 9.1 nA | 24.2 nA | 7.5 nA | at most 27 nA (project row bias_prop_mean) | sign-off run, bias bench, schematic |
| Proportional switch, a gear change (0 to 160, 24, 8, 4) settled within 7% | 27.4 ns | 27.7 ns | 27.4 ns | at most 10 ns (project row) | sign-off run, gear bench, schematic |
| Detector offset and hysteresis (flip points) | 0.76 and 0.63 ps | 4.63 and 1.76 ps | -2.13 and 1.27 ps | offset within ±15 ps | characterisation of the schematic in the model bench (`signoff sim` model of this release) |
| Drift at fixed codes, best TC code | 0.10% (TC 11) | 0.88% (TC 5) | 0.73% (TC 13) | within ±2%, stretch ±1% | sign-off run, drift bench, schematic |
| Unit current slope at TC 0, 16 and 31 | -402, +278, +790 ppm/K | -492, +144, +627 | -208, +511, +1048 | about -400 to +800 ppm/K | `signoff sim` drift, schematic |
| Output swing into 100 Ω differential, worst of TC 0, 16 and 31 | 380.6 mV | 324.7 mV | 436.4 mV | at least 300 mV | `signoff sim` outbuf, schematic |
| Output duty at 3.2 GHz, and its 3σ range over 20 mismatch samples | 50.0%, 48.61 to 51.57% | 50.0%, 48.35 to 51.85% | 49.99%, 48.80 to 51.37% | 47 to 53% | `signoff sim` outbuf, schematic |
| Output buffer power, ring power | 11.5 and 15.0 mW | 9.9 and 14.4 mW | 13.5 and 16.0 mW | | `signoff sim` outbuf, schematic |
| Band-search count errors | 0 | 0 | 0 | 0 (project row) | `signoff sim` divider, schematic |
| First divided edge after the divider's release, and its spread over one ÷4 period | 3.44 and 1.09 ns | 3.51 and 1.09 ns | 3.39 and 1.09 ns | | `signoff sim` divider, schematic |
| Cold start, worst over M, closing phase and residual | 6.027 µs | 6.051 µs | 6.021 µs | at most 10 µs | model, sign-off run of this release |
| Dither in tracking, worst over M = 5 to 8 and the lock point | 7.27 ps | 9.56 ps | 10.44 ps | at most 10 ps | model, `signoff sim` model |
| Lock from the four starts (±200 ps, ±8 LSB), worst | 32 cycles | 33 cycles | 29 cycles | | model, `signoff sim` model of this release |
| Random jitter, 10 kHz to 50 MHz at 3.2 GHz | 6.42 ps rms | | | at most 8 ps, stretch 5 ps | model driven by the schematic's estimated noise, sign-off run of this release |
| Jitter runs: tracking bandwidth, largest phase error, losses of lock | 8.13 MHz, 56.9 ps, 0 | | | bandwidth about 4 MHz | model driven by the schematic's estimated noise, sign-off run of this release |
| Detector static phase error, and its 3σ range over 30 samples at tt | -6.06 to 5.82 ps | 3.73 ps | -2.74 ps | within ±15 ps | sign-off run, detector bench, schematic |
| Logic bench failing checks | 0 of 1433 in 191 cases | | | 0 | `signoff sim` logic (Icarus and cocotb around the model) |
| Lock in track mode from the presets, worst | 9 cycles | | | | model, `signoff sim` logic |
| Logic outputs unknown after reset | 0 | | | 0 | `signoff sim` reset (Icarus) |

The model and the logic bench close the loop around a sampled plant (`chetrim/model.py`): the DCO
frequency is f = b(t)·[F(TM) + S_i·(code − 1024) + P], with F interpolated from the characterised
f(TM), S_i the integral step, P the proportional step of ±(pgain + a)·S_p/2 plus the switch's
measured mean, each acting after its measured delay, and b(t) the bias start-up. The ÷4 runs free
through the dividers' reset, and the detector has the measured offset and hysteresis. Random jitter
is an estimate: ngspice has no periodic noise analysis and its devices are silent in transient, so
the ring's impulse sensitivity comes from 20 charge kicks in one transient and the device noise from
.noise at eight bias points over the cycle. These give the free-running ring's timing noise by source
group (ring stages, tail mirror, DACs, and the bandgap's unit current). Each group's spectrum shapes
a seeded Gaussian sequence of the time that the DCO's noise moves its edges in each reference cycle,
with the noise above 50 MHz folded in, and the sequence drives the model's plant and the logic's
mirror in tracking at M = 8 for 2^18 reference cycles after 2048 to settle. The detector thus has
whatever gain the noise leaves it. The output's time error is integrated from 10 kHz to 50 MHz
(Welch, 2^16-cycle segments), the bandwidth is the -3 dB point of one minus the measured error
transfer from the noise to the output, and a loss of lock flagged by the logic's rules is counted and
the loop left in tracking. Each group is run alone and all together, and a run without noise gives
the loop's own dither, which every other run includes.

| Run at tt, M = 8 | rms, 10 kHz to 50 MHz | Largest phase error | DCO advance a cycle | Losses of lock |
|---|---|---|---|---|
| no noise (dither only) | 1.77 ps (1.76 ps) | 2.8 ps (2.8 ps) | 0 | 0 (0) |
| ring stages alone | 2.97 ps (3.34 ps) | 18.9 ps (21.6 ps) | 2.11 ps (2.37 ps) | 0 (0) |
| tail mirror alone | 2.88 ps (2.87 ps) | 14.3 ps (15.6 ps) | 2.11 ps (2.11 ps) | 0 (0) |
| DACs alone | 2.42 ps (2.42 ps) | 17.7 ps (18.1 ps) | 2.12 ps (2.12 ps) | 0 (0) |
| bandgap alone | 1.73 ps (142.3 ps) | 6.0 ps (1.90 ns) | 2.87 ps (6.57 ps) | 0 (1761) |
| every group | 6.42 ps (193.0 ps) | 56.9 ps (2.28 ns) | 4.55 ps (7.52 ps) | 0 (2498) |
| tracking bandwidth, every group | 8.13 MHz (1.17 MHz) | | | |
| linearised loop held to 4 MHz, every group | 11.65 ps (25.1 ps) | | | |

The first figures come from the model bench of the sign-off run of this release at tt, with the
bandgap's output mirrors on a low-passed copy of its mirror gate. The figures in parentheses come
from the same bench with the bandgap of the previous release, whose output mirrors hang on the
mirror gate itself (left panel of the plot below). There the DCO moves 7.5 ps rms a cycle on its
own, against a tracking proportional step of about 3 ps, so the loop is slew-limited. Its detector
runs one way for 32 cycles or more in 2498 stretches (58,734 cycles flagged in all), and the
bandgap's unit current sets the figure. With the filter no loss is flagged and every group alone
stays under the budget's 4 ps. Together the groups give 6.42 ps against a root sum of squares of
about 5.1 ps, because the combined noise lowers the detector's gain. The bandwidth that the same run
measures, 8.13 MHz, lies above the specification's tracking bandwidth of about 4 MHz, and the
linear estimate of a loop held to 4 MHz gives 11.65 ps (pending row tracking_bandwidth).

![Cold start, model at tt](plots/coldstart.png)

![Phase noise by source at tt](plots/phase_noise_tt.png)

![Drift at the best TC code](plots/drift.png)

![Ring tuning at tt](plots/ring_tuning_tt.png)

### Drift by band

The drift row is judged at TM 150, which puts the ring in the 3.2 GHz band only at tt. The
drift_bands bench, which no row uses, runs the same measurement in the 2.0 and 3.2 GHz bands (M = 5
and 8) of each corner. Each band's TM is found at TC 16 with the ring at integral mid and 27 C. Runs
at TM 64 and 192 come first, and secant steps between the runs on either side of the band frequency
go on until the rounded crossing is a TM already run. A write of TC restarts the band search, and the
27 C frequency moves about 0.7% a TC code, so every TC code is run at its own TM, the one nearest the
band at 27 C. That TM is found in the same way from a run at the band's TC 16 TM, with the TC 16 curve
scaled to that run as the first guess. The best code comes from the drift bench's own search (codes
8 and 24 at -40, 27 and 110 C, then interpolation over the codes run), and every drift is taken over
the drift bench's six temperatures. TM in the table is that of the band's best code.

| Band | Corner | TM | Best TC | Drift at best TC | Other band's best TC | Drift at that TC |
|---|---|---|---|---|---|---|
| 2.0 GHz | tt | 70 | 6 | 0.24% | 11 | 1.99% |
| 2.0 GHz | slow | 119 | 2 | 1.02% | 14 | 3.90% |
| 2.0 GHz | fast | 36 | 6 | 0.71% | 11 | 2.48% |
| 3.2 GHz | tt | 161 | 11 | 0.21% | 6 | 2.05% |
| 3.2 GHz | slow | 210 | 14 | 0.51% | 2 | 5.17% |
| 3.2 GHz | fast | 111 | 11 | 0.78% | 6 | 1.99% |

Every figure in the table comes from the schematic, by `signoff sim signoff/chetrim.toml drift_bands
--corner tt,slow,fast -j 2` as `make drift-bands` runs it, with 55 to 61 ring runs and 1739 to 2065 s
of ngspice CPU a corner. At its own code the 2.0 GHz band at slow meets the ±2% of the row but not
the ±1% stretch. Its drift bows there, with both ends below the 27 C frequency at TC 2 (-0.97% at
-40 C and -1.02% at 110 C), so a code either side only moves the worst from one end to the other.

TC is therefore trimmed at each M in use, and the system holds one code for each M and writes it
with M. The best code rises from the 2.0 to the 3.2 GHz band at every corner, by 5 codes at tt and
fast and by 12 at slow, so no fixed step from one trimmed code serves every part. A code trimmed in
one band leaves 1.99 to 5.17% of drift in the other, beyond the ±2% of the specification in four of
the six cases and at its edge in the other two. A write of TC and a write of M each restart the
sequence, so the two writes may come in either order, and the band search that follows the second
one finds TM at the new code. In preset mode, where no search runs, the TM preset held for each M
must be one found at that M's code. The 2.4 and 2.8 GHz bands (M = 6 and 7) were not run, and their
codes are trimmed in the same way.

## The transistor loop

A whole-loop transient on transistors costs about 60 to 100 s of ngspice CPU a reference cycle (66,
73 and 100 s at tt, slow and fast by the probes of the `signoff sim` runs of this release), so a run from the start to lock would pass the 30 minutes that the
specification allows a corner. The loop bench (`python3 benches/pll.py loop`, `chetrim/closed_loop.py`)
therefore makes the specification's two runs at each corner, at 3.2 GHz (M = 8), with the logic in
d_cosim from its Verilator model.

The settling run keeps the bandgap, both DACs, the proportional switch, the detector, the kit buffers
and the logic as in the whole loop, and the ring's summing input, tail reference and tail mirrors as
transistors. The ring and the dividers are replaced by an oscillator whose frequency follows the
tail mirror's gate, f = 3.2 GHz + K·(V_tail_ref − V_lock), fitted to open-loop runs of the bias, DACs
and ring at that corner (four runs, the fit within 55 kHz of each), and an ideal divide-by-32 whose
edge goes through a kit buffer to the detector. It starts from the model's worst of the four starts
(±200 ps, ±8 LSB) at that corner, in preset mode with the gear ladder. Its own lock code comes from the
tail gate at its operating point, and it lands within 1.5 LSB of the whole loop's at tt and 3.4 at fast
(1160.8 against 1162.2 at tt) but 8.7 LSB above it at slow (table below), since both carry the bias
as the other blocks draw it. The second run is ten reference
cycles of the whole transistor loop, started in lock in tracking (preset and track modes) at the
lock code that a probe of the whole loop finds; it gives the divided count in each cycle, the sign of
each correction, the highest VCE and the power. The two runs need nothing of each other, so the
bench makes them side by side, each with one ngspice at a time.

Peak phase error is the largest phase error after the first zero crossing; settling time is the
first cycle from which the phase error stays within three tracking steps of its final value; a drop
is any stretch after the first lock with a phase error beyond 30 ps or a detector run longer than
three cycles. The model is started from the same codes and measured phase, with the presets acting
from time zero as in the circuit.

| Figure | tt | slow | fast | Specification | Run |
|---|---|---|---|---|---|
| Band, open-loop lock code, settling-run and whole-loop lock code | TM 152; 1032.4, 1160.6, 1150.0 | TM 206; 1015.3, 1161.1, 1151.8 | TM 105; 1024.0, 1137.0, 1140.8 | | loop bench |
| Cycles to lock from the worst start | 35 (model 27) | 36 (model 32) | 31 (model 28) | at most 40 | settling run |
| Lock drops after the first lock | 2 | | | 0 | settling run (1) and transistor run (1) |
| Peak phase error against the model | 29.4% | 239.6% | 33.8% | within 20% | settling run against the model |
| Settling time against the model | 78.6% | 68.4% | 81.8% | within 20% | settling run against the model |
| Cycles with a wrong divided count, of ten | 0 | | | 0 (project row) | transistor run, schematic |
| Cycle pairs whose phase moved against the decision, of nine | 9 | | | 0 (project row) | transistor run, schematic |
| Highest npn13G2 VCE | 1.351 V | | | at most 1.6 V | transistor run, schematic |
| Power from both supplies | 36.4 mW | | | at most 40 mW at tt | transistor run, schematic |
| TIE at the pads over 16 cycles in tracking at the model's worst lock point | 100.2 ps (model 5.50 ps) | | | at most 10 ps | dither bench, transistors, started in lock |

These figures come from the sign-off run of this release on the schematic. At slow and fast the
settling runs printed their figures, but the bench then stopped in its transistor run started in
lock, so the sign-off voids every loop figure there (the figures above at slow and fast are those
printed before the stop). At slow that run ends at 20.86 ns with a time step too small in one of the
ring's clamp transistors, and at fast its operating point leaves the detector's latch unresolved.
Both are listed in `signoff/pending` and in doc/failures.rst.

In track mode the logic shows the tracking pgain from reset, so the runs started in lock hold every
proportional line from the operating point, and the detector's latch is solved in its state at the
first reference edge. Each run prints the summing-node current of its first cycle against the last
cycles at the same decision and code, within half an integral LSB (``start_settled``), and against
the last cycles at its decision with each code's distance taken out (``start_corrected_diff_na``).
In the sign-off run at tt no late cycle held the first cycle's code, and the code-corrected
difference, taken from the run's cycle table, is -3.6 nA in the transistor run and -7.4 nA in the dither run against a limit of 23.8 nA, so the start is settled.
The runs still start away from the loop's lock point. The probe carries the lock code from the open
loop to the whole loop by the open loop's slope, and in this run the secant ended on a one-code step
whose DNL raised the slope to 0.357 MHz a code, so both runs started at code 1150 and slewed towards
1164, where the loop sits. The dither window then reads 100.2 ps against the model's 5.50 ps. The same
bench had given 5.79 ps against 5.99 ps in a `signoff sim` run before the bandgap filter and KLU,
when its secant ended on an eight-code step.

The lock transients below come from the loop bench folders of the same sign-off run (`make plots`).
At slow and fast the transistor run stopped, so its panel is empty.

![Lock at tt](plots/lock_tt.png)

![Lock at slow](plots/lock_slow.png)

![Lock at fast](plots/lock_fast.png)

The pgain cells are switched at the sources of their sinks. Every gear change disturbs the sum
current for over 27 ns (row prop_gear_settling, gear bench), because every cell hangs on one
reference gate line, so the model, which takes each change as immediate, does not agree with the
settling run within 20% at any corner.

## CI times

The spec check of this release queues the loop and dither benches first, runs every deck without a
noise analysis on KLU (a deck that fails on KLU runs again on Sparse 1.3, which .noise needs anyway),
runs the proportional switch's gear run as a bench of its own, judges the bias bench in the sign-off
(row bias_prop_mean) in place of a separate `make check-bias`, and leaves the gear run out of the
planted companion fault's rerun of the prop bench. A whole `.ci/run` of this release's code on a clean clone with an empty HOME took
4520 s (75.3 minutes) here on 8 cores, just over the 75 minutes that CI is held to: 3755 s in the
spec check (24 of 39 items passed) and 746 s in the fault runs. It ended SIGNOFF FAIL, because the
loop bench's stops at slow and fast were not yet listed in `signoff/pending` and the companion fault,
then aimed at the bias bench, stopped that bench instead of failing its row. Both are mended in the
commits after it (pending rows, and the fault aimed back at the prop bench's row prop_mean, which adds
the prop bench's three corners to the fault runs), and no whole `.ci/run` has run on them. Two `signoff sim` runs of the loop and dither benches ran
beside its last 25 minutes until they were stopped. The ngspice CPU that the benches print, in that run (tt, slow, fast):

| Bench | CPU |
|---|---|
| loop, both runs | 2196 s at tt; the bench stopped at slow and fast (`signoff/pending`) |
| dither | 2068 s at tt |
| model (characterisation, model runs, and the jitter runs at tt) | 1037, 614 and 516 s (24 s of Python for the jitter runs at tt) |
| drift | 458, 509 and 418 s |
| drift_bands, outside the sign-off | 2017, 2065 and 1739 s (`make drift-bands` of this release) |

The other benches print no CPU figure. In `signoff sim` runs of this release at tt they took: ring
859 s, divider 451 s (1082 s at slow), prop 480 s and gear 222 s, dac 253 s, detector 114 s and 41 s
a mismatch sample, outbuf 110 s and about 53 s a mismatch sample, bias 54 s, logic 19 s.

## Use

The tests, with the Python packages of `requirements.txt` installed first:

    make test

The loop at the typical corner (transistors, logic in d_cosim):

    make loop

The logic bench (the RTL in Icarus around the model, through cocotb) and the reset test:

    make logic
    make reset

The drift in the 2.0 and 3.2 GHz bands of every corner, which the sign-off does not run, with its
table written to `build/drift/bands.md` (about 70 minutes here, two corners side by side with one
ngspice each):

    make drift-bands

The sign-off needs `signoff`, a tool installed on the project's machines, which judges every row of
the specification from the benches in `signoff/chetrim.toml` (`make signoff` runs it whole). Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending` with its reason.

The machine needs ngspice with XSPICE and its Verilator script `vlnggen`, Verilator, Icarus Verilog,
the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3. `make setup` installs NumPy, pytest and cocotb
from `requirements.txt`, and every target that needs them depends on it. `make cosim` builds the
logic's Verilator model for ngspice into `build/cosim/`.

## Layout of the repository

| folder | contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block, and `chetrim_analog.sp`, which wires them |
| `rtl/` | the logic in SystemVerilog and its d_cosim wrapper |
| `benches/` | the command benches that signoff runs |
| `chetrim/` | deck assembly, waveform measurements, the netlist walker, the characterisation, the detector's fixture and the ring's chain that benches and characterisation share, the sampled model and plant, the logic's Python mirror and the jitter estimate |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, the Icarus logic tests under `tests/logic/`, the cocotb bench under `tests/cocotb/`, planted faults under `tests/faults/` |
| `tools/` | plot scripts and the collector of the drift-band table |
| `doc/` | design review, design failures |
