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

Each figure names the run that made it and comes from the schematic or from the sampled model. The
drawn ring and switch are signed off on their own extraction (Drawn oscillator, below), and no row
of this table runs on it yet. Rows not changed by the last release keep the run that made them. Runs named `signoff sim` are `signoff sim signoff/chetrim.toml BENCH --corner X`. The sign-off run of 3369440 printed every figure of
the table unchanged.

| Figure | tt | slow | fast | Specification | Source |
|---|---|---|---|---|---|
| Ring, lowest band bottom and highest band top | 0.997 and 5.093 GHz | 0.850 and 4.065 GHz | 1.216 and 6.360 GHz | at most 2.0, at least 3.2 and at most 7.0 GHz | ring bench, sign-off run of 636604c, schematic |
| Worst band overlap, highest npn13G2 VCE | 97.90%, 1.380 V | 97.94%, 1.233 V | 97.97%, 1.457 V | at least 30%, at most 1.6 V | ring bench, sign-off run of 636604c, schematic |
| Free-running f(TM) at integral mid, TM 0 and 255 | 1.274 and 4.618 GHz | 1.081 and 3.720 GHz | 1.557 and 5.774 GHz | | model bench's characterisation, sign-off run of 636604c, schematic |
| Ring gain at the summing node | 13.11 MHz per unit | 10.35 | 16.53 | | model bench's characterisation, sign-off run of 636604c, schematic |
| Integral DAC step, 11-bit LSB | 0.323 MHz (47.6 nA) | 0.269 MHz (43.3 nA) | 0.389 MHz (53.8 nA) | | model bench's characterisation, sign-off run of 636604c, schematic |
| Integral DAC worst DNL and INL | -0.116 and 0.119 LSB | -0.141 and -0.181 | -0.114 and 0.101 | | dac bench, sign-off run of 636604c, schematic |
| Integral DAC, neighbouring codes alternating every 10 ns, worst mean error | 0.057 LSB | 0.061 LSB | 0.104 LSB | at most 0.25 LSB (project row) | dac bench, sign-off run of 636604c, schematic |
| Integral DAC, carry step settled within 0.25 LSB | 1.47 ns | 3.16 ns | 1.17 ns | at most 2 ns (project row) | dac bench, sign-off run of 636604c, schematic |
| Proportional step, always-on share | 0.373 MHz a code, 1.12 codes | 0.309, 1.27 | 0.452, 1.08 | | model bench's characterisation, sign-off run of 636604c, schematic |
| Proportional switch charge-equivalent delay, worst over pgain | 0.70 ns | 0.86 ns | 0.55 ns | at most 1.5 ns (project row) | prop bench, sign-off run of 636604c, schematic |
| Proportional switch mean with bb toggling, worst over pgain | 8.8 nA | 8.5 nA | 9.6 nA | at most 27 nA (project row) | prop bench, sign-off run of 636604c, schematic |
| Proportional switch static mean, worst over pgain | 9.1 nA | 24.2 nA | 7.5 nA | at most 27 nA (project row bias_prop_mean) | bias bench, sign-off run of 636604c, schematic |
| Proportional switch, a gear change (0 to 160, 24, 8, 4) settled within 7% | 27.5 ns | 27.8 ns | 27.3 ns | at most 10 ns (project row) | gear bench, sign-off run of 636604c, schematic |
| Detector offset and hysteresis (flip points, the loop's edges at the pins) | 0.64 and 1.07 ps | 4.54 and 1.76 ps | -2.10 and 0.68 ps | offset within ±15 ps | characterisation in the model and loop benches, schematic, sign-off run of 636604c |
| Drift at fixed codes, best TC code | 0.11% (TC 11) | 0.88% (TC 5) | 0.73% (TC 13) | within ±2%, stretch ±1% | drift bench, sign-off run of 636604c, schematic |
| Unit current slope at TC 0, 16 and 31 | -402, +278, +790 ppm/K | -492, +143, +626 | -208, +511, +1047 | about -400 to +800 ppm/K | drift bench, sign-off run of 636604c, schematic |
| Output swing into 100 Ω differential, worst of TC 0, 16 and 31 | 380.5 mV | 324.7 mV | 436.5 mV | at least 300 mV | outbuf bench, sign-off run of 636604c, schematic |
| Output duty at 3.2 GHz, and its 3σ range over 20 mismatch samples | 50.0%, 48.06 to 52.14% | 50.0%, 47.52 to 52.60% | 50.0%, 48.48 to 51.76% | 47 to 53% | outbuf bench, sign-off run of 636604c, schematic |
| Output buffer power, ring power | 11.5 and 15.0 mW | 9.9 and 14.4 mW | 13.6 and 15.9 mW | | outbuf bench, sign-off run of 636604c, schematic |
| Band-search count errors | 0 | 0 | 0 | 0 (project row) | divider bench, sign-off run of 636604c, schematic |
| First divided edge after the divider's release, and its spread over one ÷4 period | 3.49 and 1.09 ns | 3.58 and 1.09 ns | 3.43 and 1.09 ns | | divider bench, sign-off run of 636604c, schematic |
| Cold start, worst over M, closing phase and residual | 6.026 µs | 6.055 µs | 6.015 µs | at most 10 µs | model, sign-off run of 636604c |
| Dither in tracking, worst over M = 5 to 8 and the lock point | 8.72 ps | 9.55 ps | 8.77 ps | at most 10 ps | model, sign-off run of 636604c |
| Lock from the four starts (±200 ps, ±8 LSB), worst over M | 32 cycles | 33 cycles | 34 cycles | | model, sign-off run of 636604c |
| Random jitter, 10 kHz to 50 MHz at 3.2 GHz | 7.85 ps rms, two losses of lock flagged | | | at most 8 ps, stretch 5 ps | model driven by the schematic's estimated noise, sign-off run of 636604c (7.51 ps in that of 001ed30 with the single kicked run, 6.42 ps in that of b7623be; pending row jitter_estimate_spread); the group table below is from b7623be |
| Jitter runs: tracking bandwidth, largest phase error, losses of lock | 7.10 MHz, 79.8 ps, 2 | | | bandwidth about 4 MHz | model driven by the schematic's estimated noise, sign-off run of 636604c |
| Detector static phase error with the loop's edges, and its 3σ range over 30 samples at tt | 0.64 ps, -8.03 to 10.31 ps (σ 3.06 ps) | 4.54 ps | -2.10 ps | within ±15 ps | detector bench, schematic, sign-off run of 636604c |
| Logic bench failing checks | 0 of 1433 in 191 cases | | | 0 | `signoff sim` logic (Icarus and cocotb around the model) |
| Lock in track mode from the presets, worst | 9 cycles | | | | model, `signoff sim` logic |
| Logic outputs unknown after reset | 0 | | | 0 | `signoff sim` reset (Icarus) |

The model and the logic bench close the loop around a sampled plant (`chetrim/model.py`): the DCO
frequency is f = b(t)·[F(TM) + S_i·(code − 1024) + P], with F interpolated from the characterised
f(TM), S_i the integral step, P the proportional step of ±(pgain + a)·S_p/2 plus the switch's
measured mean, each acting after its measured delay, and b(t) the bias start-up. The ÷4 runs free
through the dividers' reset, and the detector has the measured offset and hysteresis. Random jitter
is an estimate: ngspice has no periodic noise analysis and its devices are silent in transient, so
the ring's impulse sensitivity comes from 20 charge kicks and the device noise from .noise at eight
bias points over the cycle. A run of the whole chain settles the ring from its held start, and the
kicks go in four groups of five side by side, each a transient of the ring alone from that run's last
point, with the DACs and the bias as the currents they gave it there. These give the free-running ring's timing noise by source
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

The first figures come from the model bench of the sign-off run of b7623be at tt, with the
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

The estimate moves with the integral code at which the ring is kicked. With the code one LSB above
(a characterisation on a finer ring time step, `signoff sim` model at tt of ca27831) the 20 kicks fell
at other phases, one of them read +0.62 ps/fC between neighbours of +0.16 and +0.22, the ISF's rms rose
from 0.48 to 0.54 ps/fC, the ring stages' share from 3.0 to 4.8 ps, and the figure came to 8.98 ps
with three losses of lock flagged (pending row jitter_estimate_spread).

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

## Drawn oscillator

The ring and the proportional switch are drawn from the kit's SG13_dev PCells by one KLayout script
each (`layout/ring.py`, `layout/prop_switch.py`), built by `make layout` into `build/layout/`. The
same target extracts each drawing with Magic through `signoff extract` and merges its parallel
fingers into multiplied devices (`tools/reduce_netlist.py`). Magic gives each finger a device of its
own, so the switch comes back as 2,454 devices in place of 64, each one model evaluation a time step.
The merged netlist keeps every wiring capacitor of the extraction and each terminal's junction area. `signoff/chetrim_dco.toml` signs both blocks off on it.

The ring stands in one row: the bias at the left edge with sum and iref, the three stages drawn by
one function, and the output and divider buffers at the right edge with their outputs as pairs. Each
stage's pair is placed A1 B1 B2 A2 with its clamps mirrored above, its slew and lift capacitors on MIM
over the clamps, and its loads mirrored about the common-mode source. The tail mirror (XMT1 to XMT3
with XMN and XMNP between them) is one row with a shorted dummy at each end. Every output pair and
the crossed feedback run as two lines of equal length on one layer, a few um apart, since coupling
inside a pair loads the ring twice. In the switch, the 1,582 units gated by iref form 101 rows of 16
fingers, in which each binary weight's steering and companion sinks are interleaved two rows to one,
with reference rows between the weights and full dummy rows at both ends. Three columns of substrate
ties split every row into four groups of four fingers, with a tie between the gate lines of each two
rows, so that no part of the array's N+ diffusion lies more than about 18 um from a tie. The
followers, the steering pair with XMpx at its centre and the companion mirror face one routing
channel above the array. The level-shifted gate lines lsp and lsn run there as a pair between three vdda shields, with the bias
lines below them and sum above, and two empty tracks on each side of ntail. Each bias net then sees
lsp and lsn within 0.1 fF of each other (vbs 0.14 and 0.14 fF, nq2 2.13 and 2.14 fF), since every
bb edge moves them in opposite directions.

Areas, wiring and the LVS come from `signoff run signoff/chetrim_dco.toml` on 2997416, on the
extraction; the couplings above from the same extraction.

| Block | Area | Outline | Wiring capacitance | LVS |
|---|---|---|---|---|
| ring | 12,123 um2 | 238 x 51 um | 679 fF, 27 to 38 fF on each stage output | 114 devices and 8 ports match |
| prop_switch | 28,745 um2 | 161 x 179 um | 5,773 fF, 2,854 fF of it on iref | 64 devices and 14 ports match |

Both pass the kit's DRC deck with no violation. Every part of their N+ diffusion outside NWell lies
within LU.b's 20 um of a substrate tie. The deck's LU.b flags a diffusion shape only when the whole
of it lies beyond 20 um of every tie, so `layout/kit.py` refuses to write a drawing in which any
part lies further. Row dco_top runs the extracted ring and switch alone (bench dco), the summing
node fed from an ideal sink equal to the DACs' current at TM 255 with the integral at full scale
(746, 675 and 846 uA at tt, slow and fast, from the DACs' schematics at their operating point into
the extracted ring) and bb held, pgain 0. The schematic columns are the same
bench on the schematic, with and without its wire-load estimates.

| Corner | Extracted | Schematic, no estimates | Ratio | Schematic with estimates | Ratio |
|---|---|---|---|---|---|
| tt | 4.133 GHz | 5.103 GHz | 0.810 | 5.017 GHz | 0.824 |
| slow | 3.372 GHz | 4.074 GHz | 0.828 | 4.017 GHz | 0.839 |
| fast | 5.056 GHz | 6.379 GHz | 0.793 | 6.259 GHz | 0.808 |

The extracted figures are those of `signoff run signoff/chetrim_dco.toml` on 2997416, the schematic
ones `signoff sim signoff/chetrim_dco.toml dco --schematic` at each corner. Row dco_top holds at every
corner with 0.17 GHz to spare at slow. With the drawn ring as landed, the slow corner's 3.2 GHz
band lies above TM 255, and the cold start at M = 8 fails there (pending row layout). The benches of
`signoff/chetrim.toml` still simulate the schematics, so every other row in this document comes from
the schematic (pending row layout).

![Ring layout](plots/layout_ring.png)

![Proportional switch layout](plots/layout_prop_switch.png)

## The transistor loop

A whole-loop transient on transistors costs about 70 to 100 s of ngspice CPU a reference cycle, so a
run from the start to lock would pass the 30 minutes that the specification allows a corner. The loop
bench (`python3 benches/pll.py loop`, `chetrim/closed_loop.py`) therefore makes the specification's
two runs at each corner, at 3.2 GHz (M = 8), with the logic in d_cosim from its Verilator model.

The settling run keeps the bandgap, both DACs, the proportional switch, the detector, the kit buffers
and the logic as in the whole loop, and the ring's summing input, tail reference and tail mirrors as
transistors. The ring and the dividers are replaced by an oscillator whose frequency follows the
tail mirror's gate, fitted to open-loop runs of the bias, DACs and ring at that corner. fb is a source
fitted to the edge of the divider's own output stage and buffer at that corner: a run of 1.6
reference cycles clocks a copy of the stage from the divided phase through a kit buffer, with the
detector's two input buffers and the top's wire as its load and the reference through its kit buffer
beside it, and gives fb's delay after the divided phase and its 20 to 80% time. fb's delay, read from
the settling deck with the phase held, comes off the start phase. The run starts from the model's worst of the four starts
(±200 ps, ±8 LSB) at that corner, in preset mode with the gear ladder, and prints its mean phase over
its last eight cycles beside the detector's decision point.

The second run is whole reference cycles of the transistor loop, started in lock in tracking (preset
and track modes). Its lock point is found in three steps:

1. The open-loop chain (bias, DACs, switch, ring) runs where the whole loop runs: its bandgap is held
   at the point that the loop's own loads put it, and the ring carries the loop's divide-by-4,
   CML-to-CMOS converter, output buffer with its pads, and the detector's bias diode. The search starts
   at the band and code where the last sign-off run found the chain at 3.2 GHz, so one run gives the
   open-loop lock code, and the slope comes from a line through it and two runs 48 codes either side.
   The loop bench's characterisation takes its band, integral step and summing-node level from these
   runs, since the loop stays in that band; its f(TM) is that band carried to the other codes by the
   integral steps in a TM unit, and the model bench keeps its own ring runs across TM.
2. A probe of the whole deck at the open-loop lock code runs from the operating point with the logic
   in reset and the reference low, reads the ring once it has settled (from 20 ns at tt and fast,
   55 ns at slow), and ends one reference edge later, which gives the reference buffer's delay. It
   starts as soon as the chain has its lock code, beside the wide runs and the characterisation. The
   chain's and the loop's frequency at that code are printed side by side.
3. The lock code is the probe's code corrected by the slope. Where that correction exceeds 1.5 codes,
   a chain run at the corrected code replaces the slope with that code's own step. The chain run at
   the code that the last sign-off run's offset between loop and chain predicts goes beside the probe.

The ring's bias input i_ring settles with a time constant near 10 ns after the ring starts, and the
period with it (doc/failures.rst), so the first reference edge comes 5 ns after that settling time.
The run starts at that code, half a tracking step on the held side of the detector's decision point
(the characterisation's flip-point searches on the detector's fixture). The detector's latch is held
by `.ic` at the transient's initial point and read 0.2 ns before the first reference edge leaves its
source, after the hold has gone. The logic leaves reset 2.5 ns before the first edge, with the
reference low and clear of every source edge. Each run prints its start code and phase against the
mean code and phase over its window, and the strict settled-start check (same code, same detector
state, summing-node current within half an integral LSB of a later cycle). At tt the reference moves
the lock point to where the model's worst 16-cycle dither window lies, and the run lasts the 16
cycles of that window after two of tracking, so row dither reads the TIE at the pads over those
cycles (`tie_pp_ps`), and rows lock_held and correction_sign come from the same run. At slow and fast
the run lasts ten cycles. The settling run and the run in lock need nothing of each other, so the
bench makes them side by side, each with one ngspice at a time.

Peak phase error is the largest phase error after the first zero crossing; settling time is the
first cycle from which the phase error stays within three tracking steps of its final value; a drop
is any stretch after the first lock with a phase error beyond 30 ps or a detector run longer than
three cycles. The model is started from the same codes and measured phase, with the presets acting
from time zero as in the circuit.

| Figure | tt | slow | fast | Specification | Run |
|---|---|---|---|---|---|
| Band; open-loop chain, settling-deck and whole-loop lock code | TM 155; 1029.30, 1037.71, 1039.32 | TM 209; 1022.18, 1035.39, 1036.73 | TM 108; 1009.63, 1015.96, 1017.40 | | loop bench |
| Whole loop against the chain at the probe's code | -0.102% | -0.121% | -0.093% | | probe and chain runs |
| Run in lock: start code and phase, against the window's mean | 1039, +0.77 ps; 1039.90, +1.18 ps | 1037, +4.70 ps; 1037.00, +3.72 ps | 1017, -1.84 ps; 1017.50, -2.36 ps | within 1 code and 3 ps | transistor run, schematic |
| Settled start: first cycle against a later one at the same code and decision | -10.6 nA, settled | -3.9 nA, settled | -3.4 nA, settled | within half an integral LSB (23.8, 21.6 and 26.9 nA) | transistor run, schematic |
| Detector's decision point, mean phase of the settling run over its last 8 cycles | +0.64, +4.23 ps | +4.54, +9.91 ps | -2.10, +0.42 ps | | detector fixture and settling run |
| Code at which the transistor run sat, and the model's | 1040.13 (1038.80) | 1036.18 (1036.70) | 1017.46 (1017.36) | | transistor run, schematic |
| Cycles to lock from the worst start | 29 (model 32) | 35 (model 33) | 31 (model 25) | at most 40 | settling run |
| Lock drops after the first lock, settling run and run in lock | 0 (0 and 0) | 1 (0 and 1) | 0 (0 and 0) | 0 | settling run and transistor run |
| Peak phase error against the model | 4.8% | 6.5% | 35.7% | within 20% | settling run against the model |
| Settling time against the model | 4.5% | 19.0% | 91.7% | within 20% | settling run against the model |
| Cycles with a wrong divided count | 0 of 20 | 0 of 10 | 0 of 10 | 0 (project row) | transistor run, schematic |
| Cycle pairs whose phase moved against the decision | 5 | 3 | 0 | 0 (project row) | transistor run, schematic |
| Highest npn13G2 VCE | 1.351 V | 1.276 V | 1.430 V | at most 1.6 V | transistor run, schematic |
| Power from both supplies | 36.42 mW | 32.55 mW | 41.77 mW | at most 40 mW at tt | transistor run, schematic |
| TIE at the pads over 16 cycles in tracking at the model's worst lock point | 7.36 ps (model 6.33 ps) | | | at most 10 ps | transistor run at tt, 50 steps a ring cycle |

Every figure in the table comes from the loop bench of the sign-off run of 636604c on a clean clone, on the
schematic. The chain runs within 0.13% of the whole loop at every corner, so the probe's correction to
the lock code is 7.8 to 14.6 codes. The chain run at the code that the previous run's offset
predicted gave the last step at tt and fast (codes 1039 and 1017); at slow it fell one code off
(1037), and one more chain run at 1036 gave it. At every corner the run in
lock starts within a code and 3 ps of its window's mean and shows a settled start, and at tt the
16-cycle dither window reads 7.36 ps of TIE at the pads, within the 10 ps of row dither. At slow,
where the run now waits 55 ns for the ring, it started at code 1037 where the loop sat at 1036.18,
and one detector run of more than three cycles counts as a drop while its phase stayed between +0.45
and +7.44 ps (pending row lock_held).

The settling runs lock in 29, 35 and 31 cycles and agree with the model within 20% at tt and slow,
not at fast (pending rows model_peak_error and model_settling). The loop bench's model now takes its
band and steps from the chain, and its lock from the worst start reads 32, 33 and 25 cycles (36, 33
and 23 in the run of 001ed30). The settling runs sit 3.6, 5.4 and 2.5 ps later than the detector's decision point over
their last eight cycles, because the ideal source takes no kick back from the detector's input
buffer; the transistor runs in lock, whose fb leaves the divider itself, sit at +1.18, +3.72 and -2.36
ps against +0.64, +4.54 and -2.10 ps. At tt the run in lock moved the phase against the decision in 5
cycle pairs while it dithered between -1.6 and +5.2 ps, with no drop and no wrong count.

The lock transients below come from the loop bench folders of that run (`make plots`), with the
transistor run started in lock in the right-hand panels of each.

![Lock at tt](plots/lock_tt.png)

![Lock at slow](plots/lock_slow.png)

![Lock at fast](plots/lock_fast.png)

The pgain cells are switched at the sources of their sinks. Every gear change disturbs the sum
current for over 27 ns (row prop_gear_settling, gear bench), because every cell hangs on one
reference gate line, so the model, which takes each change as immediate, does not agree with the
settling run within 20% at any corner.

The `dither_fine` bench (`make dither-fine`, outside the sign-off) runs the same window at tt at 200
steps a ring cycle, where the loop bench takes 50. On the schematic (`make dither-fine` of 741f9d2) its
probe put the lock at code 1029.23 and the run read 9.143 ps of TIE at the pads, against 7.363 ps at
50 steps in the sign-off run of 636604c, both within row dither's 10 ps. The two are 1.78 ps apart,
more than the 0.5 ps that would let the 50-step figure stand for both. The 200-step run started
1.05 codes from its window's mean, so its first cycles may still slew. The sign-off keeps 50 steps.
At 200 the run in lock took 3,782 s of CPU on one thread against 1,318 s at 50 (22 minutes in the CI
run of 3369440), so the loop bench at tt would end about 45 minutes later and CI would take about
80 minutes, past its 75 (pending row dither_fine).

## CI times

Every ngspice run takes one of a machine-wide set of slots, one a core (`chetrim/spice.py`, slots
under the system's temporary folder). The sign-off starts a bench for every core and most benches run
several decks side by side, so without the slots some 30 ngspice runs shared 8 cores at the start of
a sign-off. The loop bench's runs are chains of whole-loop reference cycles in series, so they
take a free slot first and run at normal priority, while every other run (the loop bench's
settling run among them) waits as long as one of theirs waits and runs at nice 10. A bench that
starts beside their characterisations can wait a quarter of an hour for its first slot, so the ring,
drift and detector benches have 60 minutes and the model bench 115. Every deck without a noise
analysis runs on KLU, except the whole loop's operating point: Sparse 1.3 solved it at tt in 33 s
where KLU took 60 s, and KLU lost the first point of a run in lock after 100 s of gmin and source
stepping. A deck that fails on KLU runs again on Sparse 1.3.

A `.ci/run` of 0bd2b16 on a clean clone with an empty HOME took 2845 s (47.4 minutes), within the
75 that CI is held to, with 20,519 s of ngspice CPU. The spec check took 2320 s and the fault runs
492 s, with 3 of 3 faults caught, and it ended SIGNOFF OPEN with 29 of 39 specification items met.
The drawn oscillator's sign-off ran beside it (`make layout` first, then its DRC, LVS, extraction,
the dco bench at three corners and its layout fault) and ended SIGNOFF PASS. Each of the 99 figures
that its spec check wrote (build/signoff/chetrim/spec/values.csv) stands in this README or the
pending list, to the digits given there (a short script, not committed, matched each against the
numbers in both). No bench of the models configuration changed since the run of 84971f7 (2490 s,
16,779 s of CPU), yet this run took 122% of its CPU, bench by bench from 111% to 166%, so the
difference lies in the machine's speed or load. The run of 3369440 (2612 s, 19,006 s of CPU) ran
the decks of 636604c, printed every figure unchanged and took about 55% of its CPU: the run of
636604c took 4789 s (80 minutes) with 33,869 s of CPU. The longest bench's serial path is the loop bench at
tt: the chain's run at its starting code, then the probe (3.7 reference cycles) beside the chain's
wide runs and the characterisation, a chain run at the predicted code beside the probe, and the run
in lock of 23 reference cycles (1443 s of CPU). The loop benches ended 31 minutes into the spec
check and the project's own benches at 39 (the newest file of each bench's run folder). CPU by
bench and corner (`python3 tools/cpu_table.py build/signoff/chetrim`; the loop and model benches
include their characterisations):

| Phase | Bench | tt | slow | fast | Total | Run of 84971f7 | Run of 3369440 | Run of 636604c |
|---|---|---|---|---|---|---|---|---|
| spec | loop | 2628 | 2579 | 2582 | 7789 | 6994 | 7282 | 13052 |
| faults | bandgap_weak_kick |  |  |  | 2342 | 1648 | 1906 | 3044 |
| spec | model | 771 | 464 | 514 | 1749 | 1488 | 1659 | 3086 |
| spec | prop | 437 | 275 | 742 | 1454 | 1047 | 1512 | 2476 |
| spec | divider | 379 | 412 | 469 | 1259 | 1097 | 1197 | 2618 |
| spec | drift | 400 | 387 | 450 | 1237 | 938 | 986 | 1994 |
| spec | outbuf | 287 (20 samples) | 398 (20 samples) | 317 (20 samples) | 1002 | 782 | 944 | 1755 |
| spec | ring | 287 | 254 | 359 | 899 | 765 | 835 | 1578 |
| spec | gear | 248 | 150 | 409 | 806 | 592 | 841 | 1440 |
| spec | detector | 626 (30 samples) | 43 | 40 | 709 | 551 | 661 | 1284 |
| spec | dac | 233 | 223 | 232 | 687 | 504 | 664 | 808 |
| faults | prop_companion_full |  |  |  | 321 | 193 | 241 | 350 |
| spec | bias | 39 | 180 | 44 | 263 | 182 | 277 | 384 |
| | all | | | | 20519 | 16779 | 19006 | 33869 |

The drawn oscillator's sign-off added 36 s of ngspice CPU (its dco bench: 8, 15 and 13 s at tt, slow
and fast, `python3 tools/cpu_table.py build/signoff/chetrim_dco`), 20,555 s in all. On a machine as
slow as that of 636604c the same run would take about 80 minutes again, so the 75 minutes hold here
by the machine's speed, with 28 minutes to spare.

### Cuts in the release of 636604c

Every row, corner and sample is run as before. Each cut below names the figure it moved, from the
sign-off runs of 636604c and 001ed30, on the schematic (random jitter from the model driven by the
schematic's estimated noise).

- Loop bench: the chain's search starts at the band and code where the last sign-off run found it
  (4 chain runs at tt and fast and 5 at slow, where there were 7 to 9), the characterisation takes its band, integral step
  and summing node from the chain in place of five ring runs across TM, the settling run takes
  40 ps steps in place of 20 (797, 796 and 854 s of CPU against 1105, 994 and 1048 s), and the probe starts
  beside the wide runs and the characterisation. At slow the probe and the run in lock wait 55 ns for
  the ring, which cost about 530 s there (probe and run in lock) and gave the settled start.
- Model bench: the impulse sensitivity from one settled start and four kick groups of the ring alone
  (200 s of CPU against 728 s), and the noise runs beside the groups. Random jitter moved from 7.51 to
  7.85 ps through the kicks' phases (doc/failures.rst).
- Divider bench: the bandgap's two output copies at its solution in place of the whole bandgap, fmax
  runs as long as their check reads, 50 steps an input cycle, and slow's fmax search from 9.875 GHz.
  Every row's figure is as before; the divider's power fell by 0.27%.
- Prop and gear benches: the bandgap's four used outputs as current sources at its solution, and the
  static lines from sources. The mean with bb toggling fell from 19.8 to 8.8 nA at tt, since the
  bandgap's release no longer drifts the summing node (doc/failures.rst).
- Drift bench: the TC search starts at each corner's best code and its nearest (9 ring runs a corner
  where there were 12 to 15); every figure is as before.
- Ring bench: a 3 ns settle and eight cycles at the corner's highest gain, 51 steps a cycle, and a
  check that the periods in the window agree within 2%. Its frequencies rose by 0.1 to 0.35%, since
  the window now sits earlier in the ring's start drift.
- Outbuf bench: a mismatch sample's search run reads from 1.5 ns, scaled by each corner's measured
  early drift; the final runs are as before.
- Detector bench: one clock-lead run serves both flip searches, and the power-up takes 1.2 µs at tt
  and fast (2 µs at slow), at least twice the bias start-up.
- DAC bench: TM stays at 153 in every deck, so the coarse DAC's cells of one level are merged with
  their lines; every figure is as before.

The paragraphs below describe cuts of earlier releases; where they differ from the list above, the
list stands.

### Earlier cuts

The integral DAC keeps its twelve-transistor drive: drives of eight and ten transistors settled carries
later at tt (doc/failures.rst). The bias bench's integral points at slow start in gmin stepping, where
plain Newton failed on every point (434 s to 219 s, the same figures).

The transient's cost is device evaluation, and the DACs', switch's and dividers' MOS are most of every
whole-loop deck: a reference cycle of the whole loop takes about 100 to 150 s of CPU.

Every ngspice run adds its name and CPU time to `cpu.txt` in its run folder. The ring, outbuf and
detector benches were costed from those files in `signoff sim` runs, each run twice, with the code
of that release and with the code before its last change (ring time step, outbuf sample start,
detector sample without its clock run). The machine was shared with other runs, and a deck run twice
here read up to 13% apart (32% for the ring at fast, whose decks are unchanged, while a sign-off
ran beside it), so the time points are given as well.

| Bench, at tt, slow and fast | Before | After | Runs |
|---|---|---|---|
| ring, 33 runs | 1758, 1901 and 2093 s, 59,035 time points at each corner | 1556, 1637 and 2764 s, 48,253, 40,261 and 59,035 time points | `signoff sim` ring --corner tt,slow,fast |
| outbuf, a mismatch sample (mean of samples 1 to 3) | 118, 136 and 184 s, 3810 time points | 90, 99 and 97 s, 1883 time points | `signoff sim` outbuf --corner tt,slow,fast --samples 3 |
| detector, a mismatch sample (samples 1 and 2 at tt) | 122 and 109 s | 87 and 80 s | `signoff sim` detector --corner tt --samples 2 |
| divider, at tt and slow | 1144 and 2460 s, 51,973 and 99,255 time points | 1081 and 1257 s, 51,973 and 59,643 time points | `signoff sim` divider --corner tt, then slow |
| bias, at tt | 108 s, 58 runs | 82 s, 6 runs | `signoff sim` bias --corner tt |
| dac, at tt | 402 s, 25,177 time points in its two runs | 358 s, 22,701 time points | `signoff sim` dac --corner tt |

The divider's fmax search starts at the fmax that its corner has shown (12 GHz at tt, the top of the
range, and 8.875 GHz at slow), and a corner not listed starts at tt's. It strides out from there,
doubling each stride until the answer changes, and then halves the bracket. Because passing is
monotonic in frequency, it ends on the same 125 MHz grid point as the bisection of 4 to 12 GHz. At
slow it makes two runs where the bisection made seven, and at tt its one run at 12 GHz is as before.
Every divider figure is as before at both corners. The bias bench no longer measures the unit
current's slope over temperature, because the drift bench measures the same slopes (quoted above). This
leaves out 52 operating points of the bandgap alone, and the other bias figures are as before. Its
integral DAC deck, unchanged, read 42.3 s in one run and 65.6 s in the other. The dac bench no
longer steps the coarse DAC, whose settling the model bench characterises, and its integral DAC
figures are as before.

The ring's time step follows each corner's own gain, which leaves every run at least 55 steps a cycle,
and its run lasts as long as before. Its deck at TM 128 and integral 1024 took 55.4 against 66.5 s at
tt and 39.7 against 58.5 s at slow when the two versions ran side by side. Its frequencies fell by
0.05% or less, the worst overlap moved by 0.03 points and the highest VCE by 1 mV. An outbuf sample
makes one short run at its corner's TC 16 codes and one final run. The short run reads 4 cycles at a
step set for 1.1 times the target and takes 795 time points (988 before this cut, 1329 in the Before
column). The final run reads 6 cycles at 75 steps a cycle and takes 1088 time points (2481 before).
Side by side with the deck before this cut, the final run of sample 1 at tt took 4325 against 7968
Newton iterations and 40.8 against 77.6 s of CPU, and that of sample 2 at fast 4996 against 9687
iterations and 56.1 against 97.5 s. The short run of sample 1 at tt took 3415 against 4021 iterations
but read 47.7 against 39.3 s, because its netlist parsing alone ran 70% slower on the loaded machine.
The final codes moved by 1 to 6 integral steps, every final run landed within 0.4% of 3.2 GHz at its
first try, and the duty of every sample moved by 0.015 points or less. A detector sample leaves out the
clock run of 14 to 19 s, and its search takes nine steps over +-25 ps in place of ten over +-50 ps,
75.9 against 90.7 s of CPU for sample 2 side by side. The nominal run's two flip-point searches take
the same nine steps. The switching delay of every run is as before, and the offset moved by 0.041 ps or
less through the mean buffer skew, which is averaged over fewer steps. A deck that failed on KLU and
ran again on Sparse 1.3 is counted twice (the ring's TM 16 and integral 2047 at slow in both runs, one
outbuf sample at slow and one at fast before, and the first power-up of detector sample 1 in this
release).

The outbuf decks hold the bandgap, the ring and the output buffer as transistors, 141 MOS against 762
with both DACs and the proportional switch. Those three blocks only set the current in the ring's
summing node, which every run tunes to 3.2 GHz. In their place the bandgap's coarse output feeds an
hv NMOS mirror whose copies carry 85% of the run's first current, and an ideal source carries the
rest and takes the search. A capacitor of 580 fF stands for the DACs' 0.55 pF and the switch's 31 fF
on the summing node (AC analysis at the tt codes of TC 16). At pgain 0 the switch would leave 26 nA
there. With the same mismatch draws for the ring and the output buffer, decks with the DACs in place
of the mirror read a duty of 51.490% at 3.1925 GHz against 51.497% at 3.1982 GHz (tt sample 2) and
51.840% at 3.1650 GHz against 51.849% at 3.2051 GHz (slow sample 2). The draws of a sample now come
after fewer devices, so every sample is a new draw, and the duty's 3σ range moved from 48.03 to
51.61, 47.77 to 51.96 and 48.25 to 51.36% to the figures in the results. A sample's first estimate
moves the current by its corner's gain near 3.2 GHz (13.6, 12.7 and 14.4 MHz a unit), and every
sample's final run landed within 0.3% of 3.2 GHz at its first try. Every nominal swing and power is as before
within 0.1 mV and 0.01 mW, and the highest VCE is the same.

| outbuf, `signoff sim` at tt, slow and fast | With the DACs | Without |
|---|---|---|
| Nominal run, three final runs and their operating points | 211, 238 and 266 s | 59, 91 and 93 s |
| Mismatch sample, mean of 20 | 80.5, 94.1 and 101.9 s | 20.2, 32.5 and 29.6 s |
| The bench | 6245 s | 1890 s |

The first column is the last sign-off run. Side by side at tt, the nominal run's final deck took
113.8 s with the DACs and 23.2 to 27.3 s without, and its TC 0 and 31 decks 72.2 and 69.9 s against
13.3 to 17.9 s. A sample's operating points of the bandgap over temperature are now a large share of
its CPU at slow (14.1 of 32.5 s).

The ring bench runs 15 code pairs: both ends of the range, the three runs of each overlap pair, and
TM 0 and 255 at mid-scale. Its judged figures come from the same decks as with the 33 pairs before,
and every row of `ring_tuning.csv` that both runs made is the same. The ring gain k_mhz_per_unit is
now a line through those 15 runs (13.37, 10.50 and 16.85 MHz a unit against 13.27, 10.45 and 16.74).
The characterisation's ring runs keep the step with room for the fast corner. With each corner's own
gain for the step their frequencies fell by 0.044% at most (TM 0 at slow) and the lock code stayed at
155, 209 and 108, but the integral step at tt came out 0.3233 against 0.3234 MHz, the jitter
estimate's integral code moved by one LSB, and random_jitter read 8.98 ps against 6.42 to 6.54 ps
(`signoff sim` model at tt), so that cut was taken back. At 100 °C and above the characterisation's DAC points start
in gmin stepping, where plain Newton fails, and the deck at slow gives the same ten rows. The drift
bench takes its time step at tt from the highest gain at TM 150 over every TC code and temperature.
There drift_pct moved from 0.1023 to 0.1069%, with the same codes run. At slow the same cut moved it
by 0.014 points, so slow and fast keep their decks.

| Runs, at tt, slow and fast | Before | After | Runs |
|---|---|---|---|
| ring bench | 1556, 1637 and 2764 s (33 pairs) | 770, 660 and 1339 s (15 pairs) | `signoff sim` ring --corner tt,slow,fast |
| characterisation, five ring runs (taken back, see above) | 573, 619 and 688 s | 455, 418 and 586 s | model bench of the e41598f run, and the same runs with each corner's step |
| characterisation, DAC points (dac_dc) | 256.8 s at slow | 88.7 s at slow | the deck of the e41598f run, and the same deck with noopiter |
| drift, ring runs | 1043 s at tt | 712 s at tt | drift bench of the e41598f run, and `signoff sim` drift --corner tt |

A characterisation ring run at slow (TM 255 at integral mid) still fails on KLU and runs again on
Sparse 1.3, at a cost of 33 to 44 s. Its first Newton step meets a singular matrix at an npn13G2
collector, and the model's thermal node turns to NaN in KLU's gmin stepping. The same deck started
in gmin stepping (noopiter) fails on KLU in the same way.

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

The loop bench's dither window at tt at 200 steps a ring cycle, probe included, which the sign-off
does not run (4,683 s of CPU in series, 80 minutes here):

    make dither-fine

The drawn ring and switch, their extraction and their plots:

    make layout
    make layout-plots

The sign-off needs `signoff`, a tool installed on the project's machines, which judges every row of
the specification from the benches in `signoff/chetrim.toml` (`make signoff` runs it whole), and the
drawn oscillator's DRC, LVS, extraction and row dco_top from `signoff/chetrim_dco.toml`. Only a
last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending` with its reason.

The machine needs ngspice with XSPICE and its Verilator script `vlnggen`, Verilator, Icarus Verilog,
KLayout, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3. `make setup` installs NumPy, pytest and cocotb
from `requirements.txt`, and every target that needs them depends on it. `make cosim` builds the
logic's Verilator model for ngspice into `build/cosim/`.

## Layout of the repository

| folder | contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block, and `chetrim_analog.sp`, which wires them |
| `rtl/` | the logic in SystemVerilog and its d_cosim wrapper |
| `benches/` | the command benches that signoff runs |
| `chetrim/` | deck assembly, waveform measurements, the netlist walker, the characterisation, the detector's fixture and the ring's chain that benches and characterisation share, the sampled model and plant, the logic's Python mirror and the jitter estimate |
| `layout/` | the layout scripts of the ring and the proportional switch, the kit's PCells and the layout plot |
| `signoff/` | the sign-off configurations of the whole IP and of the drawn oscillator, the locked limits and the pending list |
| `tests/` | pytest tests, the Icarus logic tests under `tests/logic/`, the cocotb bench under `tests/cocotb/`, planted faults under `tests/faults/` |
| `tools/` | plot scripts, the collector of the drift-band table and the reduction of extracted netlists |
| `doc/` | design review, design failures |
