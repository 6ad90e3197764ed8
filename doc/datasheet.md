# hemcyc datasheet

hemcyc is a 10-bit cyclic ADC for the columns of a CMOS image sensor, on IHP SG13G2 with the 1.2 V
sg13_lv devices and cap_cmim capacitors. Each column converts its pixel's differential level in
84 clocks of 20 MHz (4.2 us). It follows the ratio-independent and gain-insensitive algorithmic
scheme of Hong, Mo and Kim, "Capacitor Ratio-Independent and Op-Amp Gain-Insensitive Algorithmic
ADC for CMOS Image Sensor", section II.1. One class-AB amplifier does all the work of a cycle with
equal capacitors of 300 fF. Charge is returned between capacitors, so the residue does not depend
on their ratio, and a correction capacitor in series with the summing node stores the amplifier's
input error in one phase and cancels it in the next, so the residue error falls as 1/A^2. A 1.5-bit
comparator gives two decisions a cycle, and a start-up calibration removes the column's offset.

## Blocks

| Block | Source | Contents |
|---|---|---|
| amp | circuit/ota.sp, circuit/cmfb.sp, circuit/amp.sp | fully differential class-AB OTA whose input pair is biased through flipped voltage followers, with a switched-capacitor CMFB; drawn and extracted |
| swnet | circuit/swnet.sp | C1, C2, C3, C4, CR1, CR2 and Cc on each side, transmission-gate switches and their gated drivers |
| cmp15 | circuit/latch.sp, circuit/cmp15.sp | two dynamic latches with thresholds of plus and minus Vref/4 from input-pair width ratios |
| hemcyc_ctrl | rtl/hemcyc_ctrl.sv | phase sequencer, combination B1 + (B0 >> 1), offset register |
| bias | circuit/bias.sp | mirror from ibias, cascode levels and the CMFB reference vbcm, one for each group of columns |
| taps | circuit/taps.sp | tap1 and tap2 from clk, kit delay cells and buffers, one for each pair of columns |

adc_core (circuit/adc_core.sp) is one column: amp, swnet and cmp15. The bias cell and the taps
block sit at the array's edge and are routed to the columns. The switch network, its control word
and the phase table are described in the switch network reference (doc/switches.md).

## Ports

| Port | Direction | Level |
|---|---|---|
| vdda, vssa | supply and its return | 1.14 to 1.26 V (OTA, CMFB, bias, comparator latches) |
| vddd, vssd | supply and its return | as vdda (switch drivers, comparator logic, controller) |
| vinp, vinm | input | vcm +/- vid/2, vid from -0.4 to 0.4 V, from the pixel's source follower |
| vcm, vcmi, vrefp, vrefm | input | 0.6, 0.45, 0.8 and 0.4 V |
| ibias | input | 5 uA into the bias cell |
| ibias, vcasn, vcasp, vbcm | bias lines | from the bias cell to every column |
| clk, rst_n, start, cal_req | input | vddd logic, clk 20 MHz at 50 % duty |
| tap1, tap2 | input | vddd logic, from the taps block; tap1 goes to swnet's gates only |
| code[9:0], valid, busy | output | vddd logic, code in offset binary |

Vref is vrefp - vrefm = 0.4 V, full scale is 0.8 V peak to peak differential, and an LSB is
0.78 mV. A dc input vid gives the ideal code floor(511.75 + vid / LSB), clipped to 0 and 1023.

## Timing

After rst_n rises the column counts 16 clocks, refreshing the CMFB every other clock, before busy
can rise. start and cal_req are registered at the rising edge, and the sequencer acts on the
registered copy at the next one, so a conversion begins one clock after the edge that samples start.
A start or cal_req that arrives during the count is held until it ends. A conversion runs PH1 to PH3
once and PH4 to PHC nine times, one clock each, so it takes 84 clocks. busy rises at the first PH1,
and the code is valid for one clock after the last PHC. A start registered at the edge that begins
the last PHC (raised during the last PHB, or held high) begins the next conversion at once.

| Clock of the conversion | Phase | Event |
|---|---|---|
| 1 | PH1 | begins one clock after the edge that samples start (or ends the count with start held), busy rises |
| 2, 3 | PH2, PH3 | first decision in the second half of PH3 |
| 4 to 12 | PH4 to PHC, cycle 1 | decision in the second half of PHC |
| 13 to 84 | cycles 2 to 9 | as cycle 1 |
| after 84 | | code and valid from the edge that ends clock 84, valid for one clock, busy falls unless a conversion follows |

The switches move in three ordered instants after each rising clock edge, each made by the switch's
own gate: summing plates open at clk's rise, free plates at tap1's rise, and every switch closes when
the controller's present word P moves after tap2's rise (switch network reference, Timing). The
controller delivers each switch bit as two levels, W (the next phase's word) and P, and the column
needs the following of its lines:

| Line | Requirement |
|---|---|
| tap1 after clk, rising and falling | 0.3 to 0.6 ns |
| tap2 after tap1, rising and falling | 0.3 to 0.6 ns |
| W (wn0 to wn31, rfwn) | settled at least 1 ns before clk's rise, unchanged until 0.4 ns after tap1's fall |
| P (pn0 to pn31, rfpn) | unchanged until 0.5 ns after tap1's rise, settled at most 2 ns after tap2's rise |
| cmp_en | settled between tap2's rise and its fall |

The lower bounds on tap1 and tap2 keep each opening ahead of the next move, and the upper bounds keep
the settling time of each phase. W's and P's earliest moves keep every gate still while its bit's W
and P agree and let a free plate open before a closing at ss_cold. Every switch closes when P moves,
so P's latest move keeps the time that PHC has to settle before the strobe: with tap1, tap2 and P at
the late end of this table the settling row still holds (Characteristics). The taps block meets its rows with
a pair of columns on its lines, and the routed controller meets the requirement with slack at the
kit's slow and fast corners (Characteristics, edge_order, edge_glitches, tap1_delay, tap2_gap and
logic_slack). Each column puts about 60 fF of gate input on clk and 160 fF on tap1.

## Calibration

cal_req starts a calibration: 16 back-to-back conversions with both sampling capacitors on vcm.
busy stays high until the offset register is written, at the edge that ends the last PHC of the
16th conversion. valid is not asserted for these conversions. The register takes the mean offset
of the 16 raw codes against 511.25 in quarter LSBs, floor((sum - 8180 + 2) / 4) saturated to its
range. Every later code is the raw code less floor((offset + 2) / 4), clipped to 0 and 1023. The
reference is 511.25 and not 511 because a zero input lies 0.75 LSB into code 511, so an
offset-free column averages 511.25 once noise spreads its codes.

| Register | Width | Unit | Range | Reset value | Rounding |
|---|---|---|---|---|---|
| offset | 10 bits, two's complement | quarter LSB | -512 to +511 | 0 (rst_n) | halves upward, for the mean and again for the correction in whole LSBs |

start and cal_req are registered at rising edges, and a request acts from the edge after the one
that registers it. The table gives the state in the clock that follows that edge. A request that
cannot be served at once is held, and when both wait the calibration goes first.

| State | start | cal_req |
|---|---|---|
| start-up count | held | held |
| idle | conversion begins | calibration begins |
| conversion, before its last PHC | ignored | held |
| last PHC of a conversion | next conversion begins at once | calibration begins at once |
| calibration | held, served once the register is written | ignored |

A conversion during which cal_req arrives still delivers its code with valid, and the calibration
follows without an idle clock. rst_n clears the register, drops a calibration in progress and
clears every held request.

## Operating conditions

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| ss_cold | slow | 1.14 V | 0 C | worst case |
| ff_hot | fast | 1.26 V | 85 C | best case |

## Characteristics

Every row of the specification and every project row, with its limit and the figure that the
named run gave. "extracted amp" means the run held amp as extracted from its layout (capacitance
only) with the other blocks as schematics, "schematic" means no extracted block took part, and
"model" means the real-number model with its parameters from block simulations at the same corner
or mismatch sample in the same run. "signoff run" is `signoff run signoff/hemcyc.toml` (and
signoff/amp.toml for amp's own rows) on the commit named.

| Row | Limit | Figure | Corner | Source | Run |
|---|---|---|---|---|---|
| dc_error_typical: \|code - ideal code\| at -0.32, 0 and +0.32 V, offset register at zero | at most 3 LSB | 0 LSB (codes 102, 511, 921) | tt | extracted amp | clean-clone CI of b99d3d0 |
| dc_error: the same at every corner | at most 3 LSB | 1 LSB (102, 511, 920 at ss_cold, 102, 511, 921 at ff_hot) | tt, ss_cold, ff_hot | extracted amp | clean-clone CI of b99d3d0 |
| supply_current: analog supply over a conversion, bias reference included | at most 150 uA | 145.7 uA (145.9 at +-0.32 V) | tt | extracted amp | clean-clone CI of b99d3d0 |
| settling: residue error 24.9 ns after PHC's edge against PHB and PHC held, worst of first cycles at +0.4 V and +-0.105 V | at most 0.2 mV | 0.102 mV (0.088 at +0.4 V); 0.068 mV with tap1, tap2 and P at the late end of the timing requirement, 0.115 mV at the early end | ss_cold | extracted amp | clean-clone CI of b99d3d0; the ends from make record-settle-ends on the tree of acaf2f5 |
| phase_margin: PH3 and PH9 networks, differential and common mode | at least 55 deg | 68.2 deg (70.2 at tt) | ff_hot | extracted amp | clean-clone CI of b99d3d0 |
| bias_startup: amp current 2 us after a supply ramp against 10 us after | 90 to 110 % | 100 % | tt, ss_cold, ff_hot | extracted amp | clean-clone CI of b99d3d0 |
| ota_offset: OTA input offset, sigma of 30 samples (printed) | none | 3.92 mV | tt | extracted amp | clean-clone CI of b99d3d0 |
| cmp_threshold_hi: +Vref/4 threshold error, mean magnitude plus 3 sigma of 30 samples | +-60 mV | 15.9 mV | ss_cold (worst) | schematic | clean-clone CI of b99d3d0 |
| cmp_threshold_lo: -Vref/4 threshold error, the same | +-60 mV | 21.1 mV | ss_cold (worst) | schematic | clean-clone CI of b99d3d0 |
| model_agreement: \|model code - transistor code\| at -0.32, 0 and +0.32 V | at most 1 LSB | 1 LSB (model 921, transistors 920 at +0.32 V at ss_cold; 0 elsewhere) | tt, ss_cold, ff_hot | model and extracted amp | clean-clone CI of b99d3d0 |
| dnl: largest \|DNL\| of a ramp | at most 0.7 LSB | 0.097 LSB at ss_cold (0.036 at tt and ff_hot) | tt, ss_cold, ff_hot | model | clean-clone CI of b99d3d0 |
| missing_codes | none | none | tt, ss_cold, ff_hot | model | clean-clone CI of b99d3d0 |
| offset_calibrated: zero-input offset after calibration, sigma of 30 samples | at most 0.5 LSB | 0.30 LSB | tt | model | clean-clone CI of b99d3d0 |
| offset_uncalibrated: the same before calibration (printed) | none | 0.76 LSB | tt | model | clean-clone CI of b99d3d0 |
| noise: input-referred thermal noise, an estimate from .noise and kT/C (stretch) | at most 0.5 LSB rms | 0.83 LSB (0.78 at ss_cold, 1.01 at ff_hot), missed | tt | model | clean-clone CI of b99d3d0 |
| sndr: sine at 118.5 kHz (stretch) | at least 56 dB | 52.5 dB (52.9 at ss_cold, 50.9 at ff_hot), missed | tt | model | clean-clone CI of b99d3d0 |
| logic_bench: controller testbench around the model, failed checks | 0 | 0 |  | model and RTL | clean-clone CI of b99d3d0 |
| logic_reset: outputs unknown after reset, Icarus | 0 | 0 |  | RTL | clean-clone CI of b99d3d0 |
| logic_route: routing, antenna and DRC violations of the routed controller | 0 | 0 (1165 cells, 38966 um2 of core) | kit's slow and fast Liberty | routed controller | clean-clone CI of b99d3d0 |
| logic_slack: worst setup, recovery, hold and removal slack, 5 % derate | at least 0 ns | +0.0995 ns (hold, fast); setup +0.888 and +1.495 ns (the P lines), recovery +13.11 and +14.19 ns, hold +0.267 ns, removal +0.766 and +0.298 ns at the slow and fast corners | kit's slow and fast Liberty | routed controller | clean-clone CI of b99d3d0 |
| pair_crosstalk: A's code beside B converting a full-scale step, against A alone (stretch) | none | 0 LSB (code 920 alone and beside B, whose code is 1019), level -0.0034 LSB (920.578 to 920.574) | tt | extracted amp | clean-clone CI of b99d3d0 |
| open_loop_gain: amp alone, least of 0 and +-0.4 V differential output | at least 46 dB | 52.3 dB | ff_hot | extracted amp | signoff/amp.toml in the clean-clone CI of b99d3d0 |
| amp's layout: DRC and LVS | no error, match | no DRC error, LVS match (42 devices, 15 ports), 2463 um2 |  | layout | signoff/amp.toml in the clean-clone CI of b99d3d0 |
| sampling_error (project): charge on C2 against the input when its summing plate opens, worst previous residue | at most 0.5 LSB | 1.31 LSB (0.95 at tt, 0.81 at ff_hot), missed | ss_cold | schematic | clean-clone CI of b99d3d0 |
| settling_threshold (project): the settling row's cycles at +0.105 V and -0.105 V alone | at most 0.2 mV | 0.102 mV | ss_cold | extracted amp | clean-clone CI of b99d3d0 |
| cm_error (project): output common mode against vcm at the strobe and the end of each hold phase | at most 20 mV | 15.1 mV (5.8 at tt, 4.7 at ff_hot) | ss_cold | extracted amp | clean-clone CI of b99d3d0 |
| phase_margin_light (project): PH2, PH5, PH6, PH8, PHB, PHC and a reset phase | at least 55 deg | 61.0 deg (PH8) | ss_cold | extracted amp | clean-clone CI of b99d3d0 |
| cm_error_mismatch (project): output common mode under mismatch, sigma of 30 samples (stretch) | none | 20.9 mV (2.2 to 104.6 mV, 12 samples above 20 mV) | tt | extracted amp | clean-clone CI of b99d3d0 |
| tap1_delay (project): clk to tap1 at the far column of a pair | 0.3 to 0.6 ns | 0.327 to 0.540 ns | tt, ss_cold, ff_hot | schematic | clean-clone CI of b99d3d0 |
| tap2_gap (project): tap1 to tap2 at the far column of a pair | 0.3 to 0.6 ns | 0.332 to 0.542 ns | tt, ss_cold, ff_hot | schematic | clean-clone CI of b99d3d0 |
| edge_order (project): least time from a summing plate's opening to a free plate's, and from an opening to a closing, at either end of the timing requirement | at least 0.1 ns | 0.265 ns (0.327 ns to a closing) | ss_cold | schematic | clean-clone CI of b99d3d0 |
| edge_glitches (project): switch gates that move while their bit's W and P agree | 0 | 0 | tt, ss_cold, ff_hot | schematic | clean-clone CI of b99d3d0 |

## Typical characteristics

![transfer and DNL](transfer_dnl.png)

Transfer, DNL and INL of the model at tt, from a ramp of 17120 conversions 10 LSB past each end of
the range (about 16.4 conversions a code). The worst DNL is 0.036 LSB and the worst INL 0.051 LSB.
Every code gets 16 or 17 hits of the noiseless ramp, so the DNL sits on two levels, and that is the
ramp's resolution, not the model's DNL.

![spectrum](spectrum.png)

Output spectrum of the model at tt, 4096 conversions of a sine at 118.5 kHz and -0.07 dBFS, 2039
cycles in the record (238.1 kHz conversion rate): SNDR 52.5 dB, SFDR 73.9 dB. The noise floor is
the estimate from .noise of the hold networks and kT/C of the sampling events.

![PHC settling](phc_settling.png)

Differential output through PHC at ss_cold for the three first cycles of ota_settle (+0.4 V, and
+0.105 V and -0.105 V just past the thresholds), extracted amp, each against its final value with
PHB and PHC held three clocks. The error is 0.087 to 0.101 mV 24.9 ns into the phase, just before
the strobe, against 0.2 mV. The strobe's own kick is gone by the end of the phase.

![loop gain](loop_gain.png)

Loop gain of the extracted amp in PH3, the heaviest network, at tt, by Tian's method: phase margin
74.4 degrees at 65.4 MHz for the differential loop and 92.9 degrees at 13.6 MHz for the common-mode
loop.

The four plots are drawn by doc/plots/plot.py from the runs of `make record-plots` (the model and
ota_pm at tt, ota_settle at ss_cold) on the tree of fa41c07, except the PHC settling, which is drawn
from the same ota_settle run on the tree of acaf2f5. Drawing needs
matplotlib.

## Layout

![amp layout](amp_layout.png)

amp is drawn by layout/amp.py (`make layout`). The input pair and its flipped voltage followers sit
in a common centroid of wells A | B B | A with dummies, the mirrors are interdigitated, and the two
outputs are routed as mirror images about the centre line. The other blocks are schematics with
estimated wire loads.

## Open items

The rows below are measured and not met. signoff/pending lists them with their reasons.

| Item | Figure | Limit | Run |
|---|---|---|---|
| sampling_error: the pixel line has not settled from the worst previous charge on C2 when C2's summing plate opens after PH2 | 1.31 LSB at ss_cold, 0.95 at tt, 0.81 at ff_hot | 0.5 LSB | clean-clone CI of b99d3d0 |
| Vds - Vdsat of the FVF feedback devices and the bias replica | -90.4 mV (xmba, xmbb) at ss_cold, -91.1 mV (xrcn) at ff_hot | 0.1 V (plan) | make record-op and signoff sim ota_op at ff_hot on 34eadc4 |
| Output common mode under mismatch | 2.2 to 104.6 mV over 30 samples, 12 above 20 mV | 20 mV, as at the nominal sample | clean-clone CI of b99d3d0 |
| noise and sndr (stretch rows) | 0.83 LSB rms and 52.5 dB at tt | 0.5 LSB and 56 dB | clean-clone CI of b99d3d0 |

The column's benches run the controller in d_cosim with 0.4 to 0.5 ns from each input edge to
its outputs. The routed controller delivers its lines within the column's timing requirement with
slack, and the edges themselves are made at the switches, so the benches see the order that the
silicon would.

The crosstalk figure covers two columns on one bias cell. No number of columns for one bias cell
is given beyond the pair, because each column's clock kick on vcasn and vcasp recovers more slowly
as columns are added.
