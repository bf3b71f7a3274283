# CUNIQ datasheet

CUNIQ is a balanced four-path mixer-first I/Q downconverter for the 402 to 405 MHz
implant band on SKY130. It runs from a drooping 1.3 to 1.65 V rail at 0 to 70 C and
delivers I and Q at a 2 MHz IF with at least 30 dB of image rejection in every mismatch
sample at 1.3 V. The differential RF port connects straight to eight nfet_01v8_lvt
switches. Each of four paths closes a pair of switches onto a differential MIM capacitor
for a quarter of the LO period, and two fully differential TIAs hold the baseband nodes at
a virtual ground. Because the port and every path are balanced, charge injection, clock
feedthrough and the common mode that unequal pulse widths modulate reach both RF nodes
together and cancel.

```
   chip: CLK  RST_N  EN                                      READY --> chip
          |     |     |                                        ^
        [cuniq_seq: power-up sequencer, sky130_fd_sc_hd] ------+
          | DIV_RST
        [sky130_fd_sc_hd__buf_2]
          | RST          CKP CKN (2fs, 804 MHz)
        [rstsync] --> [div2] --I Q--> [phasegen] --LOB1..4--> [quad: final inverters,
                                                               8 switches, 4 MIM capacitors]
 100 ohm differential source --balun--> RFP RFN ------------------> |
                                         BIP BIN --> [tia I] --> OIP OIN
                                         BQP BQN --> [tia Q] --> OQP OQN
                IBIAS --> [tiabias] --> VBP --> both TIAs
```

The receiver is the SPICE subcircuit `cuniq` (`spice/cuniq.spice`). The sequencer
(`rtl/cuniq_seq.sv`) sits in the chip's logic beside it.

Every figure on this sheet comes from one sign-off run, named at the head of each
generated table, and says which view it was simulated on:

| view | meaning |
|---|---|
| extracted quad | the whole receiver, with the quad simulated from its drawn layout (capacitance extracted by Magic, each transistor's fingers merged into one device) and the other blocks as schematics with estimated wire loads |
| schematic | the block's schematic with estimated wire loads |
| model | the harmonic transfer function of `model/`, fed by block simulations at the same corner |
| routed layout | the sequencer after the stock OpenROAD flow |

## Pins

| pin | dir | function | level | load or drive |
|---|---|---|---|---|
| RFP, RFN | in | RF port, 402 to 405 MHz | differential, from 100 ohm through a balun; the DC level floats at the baseband common mode (0.30 V), so the source must not pull it | four switches and about 182 fF of drawn wiring a pin (extracted), plus the path capacitors through the switch that is on |
| CKP, CKN | in | complementary LO clock at 2fs (804 MHz for fs = 402 MHz) | rail to rail, 60 ps edges; duty and skew as under operating conditions | about 89 fF a line (lo bench, `ck_load_ff`); characterised through 50 ohm a side |
| RST | in | divider reset, active high | CMOS, from DIV_RST through `sky130_fd_sc_hd__buf_2` | `rstsync`'s input and 15 fF of wire |
| IBIAS | in | bias reference | 20 uA into the pin, which sits at one NMOS VGS | NMOS diode, W 40 L 2 |
| OIP, OIN | out | I output, differential | common mode 0.30 V | designed for 2 pF on each pin, through the 5 kohm of the output pole |
| OQP, OQN | out | Q output, differential, lagging I by 90 degrees on a tone above fs | common mode 0.30 V | as OIP, OIN |
| VDD | supply | rail | 1.3 to 1.65 V | |
| VSS | supply | ground | | |

The sequencer's pins, on the chip's logic supply:

| pin | dir | function and timing |
|---|---|---|
| CLK | in | reference clock; READY's count assumes at most 24 MHz (see below); the logic closes timing at 50 MHz |
| RST_N | in | chip reset, asserted asynchronously, released onto CLK by two registers |
| EN | in | receiver enable, asynchronous; seen at the second CLK rise that samples it high |
| DIV_RST | out | to RST through the kit buffer; high in reset and while EN is not seen, falls at the first CLK rise after EN is seen |
| READY | out | rises 17 CLK rises after DIV_RST falls; gated by EN, so it falls as EN falls |

## Operating conditions

| parameter | min | typ | max | unit | note |
|---|---|---|---|---|---|
| VDD | 1.3 | 1.5 | 1.65 | V | |
| temperature | 0 | 27 | 70 | C | |
| LO frequency fs | | 402 | | MHz | characterised at 402 MHz only; the band is 402 to 405 MHz |
| clock at CKP, CKN | | 2 fs | | | |
| CKP high time, share of the period | 49.75 | 50 | 50.25 | % | CKN high for the rest |
| CKN edges against CKP's | -8 | 0 | 8 | ps | |
| IBIAS | | 20 | | uA | |
| CLK | | 24 | 24 | MHz | READY's count; see below |

Every LO pulse is one half period of CKP or CKN, so the I paths are as wide as CKP's high
time and the Q paths as CKN's. A duty error is therefore an I/Q gain error, and skew moves
the Q pulses against the I pulses. The tolerance above was set by the model at ss,
1.3 V, 0 C: the worst of its 16 draws reaches 30 dB at a duty error of 1.23% with no skew,
or at 18.0 ps of skew with a 50% clock (model bench, CI run on commit ae3de70). The
tolerance is half that skew and a quarter of that duty, so that the I/Q pulse-width
difference stays within 3%. A run of rx over the 16 ss samples with CKP high for 50.25%
and CKN 8 ps late read 34.9 dB at worst (`make clock-tolerance CORNER=ss` on the working
tree of commit 364a40b, before the present quad and TIA reference). No chip clock meets this tolerance uncorrected, which is why a
clock conditioner is the first block planned beyond this sheet.

## Power-up sequence

The receiver must start from reset. The sequencer holds DIV_RST high while RST_N is low
or EN is not seen, and `rstsync` holds the divider in reset while RST is high. In the
benches the sequence runs as follows.

| event | time | what happens |
|---|---|---|
| rail up | 0 to 7 ns | VDD ramps from 2 ns to 7 ns, the clock already running; IBIAS follows the rail |
| RST_N and EN rise | 7 ns | the synchronisers start |
| DIV_RST falls | 92 ns | the first CLK rise after EN is seen, two to three CLK periods after EN |
| divider released | about 2.5 ns later | `rstsync` lets RST go just after the second CKP rise that finds it low, early in CKP's high half, so the divider starts in one state at any phase of the release |
| READY rises | 0.80 us | 17 CLK periods after DIV_RST falls |
| outputs valid | from READY | the rx bench's window opens at 0.81 us, and its outputs drift under 1% of the tone across it in every sample |

READY's count covers the baseband's settling only with a reference of 24 MHz or slower.
At 50 MHz, 17 cycles bring READY at 0.40 us on outputs still drifting 6.8% of the tone
(design review case 30), so a faster reference needs a larger READY_CYCLES.

## Electrical characteristics

Min and max are over the corners tt (1.5 V, 27 C), ss (1.3 V, 0 C) and ff (1.65 V, 70 C),
the crossings named in the conditions and the 16 fixed-seed mismatch samples where the
row has them. Typ is the tt run unless the conditions say otherwise. Gain is the
differential I output over half the source's open-circuit voltage. Blocker rejection is
the wanted-tone gain less the gain of a tone 20 MHz above fs. Leakage is the power at fs
delivered into the 100 ohm source.

<!-- begin characteristics: generated by measure/datasheet.py; do not edit -->
From `signoff run signoff/cuniq.toml`, CI run on commit ae3de70.

| parameter | conditions | min | typ | max | unit | view |
|---|---|---|---|---|---|---|
| Conversion gain, RF to I at 2 MHz | tt, ss, ff and the six rail and temperature crossings | 25.3 | 28.0 | 28.9 | dB | extracted quad |
| Image rejection, one tone | ss, 1.3 V, 0 C, nominal and 16 mismatch samples (typical: nominal) | 44.1 | 54.8 | 63.2 | dB | extracted quad |
| Image rejection, real image tone | ss, 16 samples of the model fed with each sample's block runs | 42.9 |  | 67.8 | dB | model |
| Leakage at fs into the source | ss, nominal and 16 mismatch samples (typical: nominal) | -87.0 | -87.0 | -56.4 | dBm | extracted quad |
| Blocker rejection, 20 MHz above fs | tt, ss, ff and the six crossings | 28.6 | 32.2 | 34.9 | dB | extracted quad |
| S11 at fs + 2 MHz | tt, ss, ff (match bench) | -15.8 | -11.3 | -8.4 | dB | extracted quad |
| Noise figure, estimate | tt, ss, ff (model with .noise of the TIA) | 11.1 | 11.1 | 12.2 | dB | model |
| Rail power | tt, ss, ff (typical: tt, 1.5 V, 27 C) | 4.22 | 5.94 | 7.48 | mW | extracted quad |
| Clock input power, CKP and CKN | tt, ss, ff | 0.270 | 0.383 | 0.488 | mW | extracted quad |
| TIA phase margin, differential | tt, ss, ff, 16 samples each | 70.6 | 79.0 | 82.8 | deg | schematic |
| TIA phase margin, common mode | tt, ss, ff, 16 samples each | 75.1 | 81.8 | 83.3 | deg | schematic |
| TIA output common mode from 0.30 V | tt, ss, ff, ff at 1.3 V 70 C and ss at 1.65 V 0 C, 16 samples each | 1.2 |  | 17.5 | mV | schematic |
| LO gap between adjacent phases | tt, ss, ff, 16 samples each, share of the fs period | 1.18 |  | 3.83 | % | schematic LO chain, extracted quad |
| LO overlap above 0.78 V | tt, ss, ff, 16 samples each | 0 |  | 0 | ps | schematic LO chain, extracted quad |
| Model gain against the transistors | tt, ss, ff | 0.07 | 0.07 | 0.26 | dB | model and extracted quad |
| Sequencer setup slack, 50 MHz | slow and fast Liberty, 5% derate | 2.46 | 2.46 | 2.46 | ns | routed layout |
| Sequencer hold slack | slow and fast Liberty, 5% derate | 0.22 | 0.22 | 0.22 | ns | routed layout |
<!-- end characteristics -->

At ss, 1.3 V, 70 C the TIA output common mode reaches 22.0 mV from 0.30 V over 16 samples
(tia bench, scratch runs of the present TIA).

The noise figure is an estimate: ngspice has no periodic noise analysis, so the model
folds the source and switch noise through every harmonic and adds the TIAs' own output
noise from `.noise` of the TIA deck. The stretch rows (S11 at most -8 dB, noise figure at
most 8 dB) are printed by sign-off and gate nothing; where they are missed, `signoff/pending`
lists them. S11 is -6.53 dB at ff, 1.65 V, 0 C, so that row is not met (rx bench,
a scratch run of the present circuits).

## Area

The quad is drawn and measured. The other blocks are not drawn yet, so their areas are
estimates: the sum of their device areas (gate and diffusions of each MOSFET, plate of
each MIM capacitor, body of each poly resistor), scaled by the drawn quad's ratio of cell
area to device area. The TIA is mostly MIM capacitor, like the quad, so its estimate is
close. The divider, phase generator and retimer are small devices whose wiring dominates,
so their estimates are low.

<!-- begin area: generated by measure/datasheet.py; do not edit -->
| block | instances | device area, um2 | area, um2 | how |
|---|---|---|---|---|
| div2 | 1 | 108 | 214 | estimate: device area x 1.98 |
| phasegen | 1 | 221 | 438 | estimate: device area x 1.98 |
| rstsync | 1 | 62 | 123 | estimate: device area x 1.98 |
| quad | 1 | 39,901 | 78,893 | drawn, 175.5 x 449.5 um |
| tia | 2 | 40,441 | 79,959 | estimate: device area x 1.98 |
| tiabias | 1 | 359 | 709 | estimate: device area x 1.98 |
| receiver | | | 240,295 | sum of the instances |
<!-- end area -->

The sequencer is 32 standard cells, 415 um2 after synthesis, placed and routed by the
stock OpenROAD flow on a 60 um by 60 um die (`make flow`, commit ebc1679; the RTL is
unchanged since).

## Planted faults

Sign-off plants five slips that a designer could make, each as a patch on a copy of the
project, and requires the named check to fail.

| fault | check that catches it |
|---|---|
| the TIA's Miller capacitors wired without their zero resistors | `tia_pm_dm`, differential phase margin |
| the divider's reset no longer sets the state | `lo_reset_hold`, the state held while RST is high |
| the path 2 phase-generator slice with its clock and divider pins swapped | `model_image_rejection`, the model's worst of 16 draws |
| the sequencer's READY not gated by EN | `logic_bench`, the self-checking logic bench |
| one path 1 capacitor unit of the quad drawn with path 3's plate orientation | LVS of the drawn quad |

## Plots

Each plot is drawn by `measure/plots.py` from the sign-off run named in its title.

![conversion gain](plots/gain.png)

Conversion gain against the baseband frequency of a tone above fs: the model's curve at
each corner, and the transistor runs' gain at 2 MHz and 20 MHz (the wanted tone and the
blocker of the rx bench).

![image rejection](plots/image_rejection.png)

Image rejection over mismatch at ss, 1.3 V, 0 C: each of the 16 rx samples on the
transistors, and the model's 2000 Monte Carlo draws.

![LO phases](plots/lo_phases.png)

The four switch-gate phases at ss, 1.3 V, 0 C at the start of the rx bench's window.

![quad layout](../layout/quad.png)

The drawn quad (`layout/quad.py`).
