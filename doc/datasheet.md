# Tutsig datasheet

Tutsig converts the received-power monitor voltage of an optical transceiver into a 12-bit word. It
is an incremental second-order continuous-time sigma-delta converter on SKY130 with 1.8 V devices,
for a supply of 1.62 to 1.98 V and -20 to 85 C. The input resistor is a tapped ladder, so eight gain
ranges cost no extra power, and a test mode lets the tester derive an offset and gain trim for each
range.

![The drawn core: the input ladder, its gain switches, R2 and OTA1](afe_core.png)

## How it converts

You apply the monitor voltage VIN about the chip's zero VCM (0.9 V). Each conversion, a frame, is
128 clocks of the 10 MHz CLK followed by 4 reset clocks, 13.2 us in all, so a result arrives at
75.76 kS/s. In the reset clocks both integrators are cleared and the second integrator's amplifier
autozeroes, so every frame starts from the same state and the first frame after any change is as
good as the next.

Full scale depends on the range G:

| G | Full scale FS | Input span | R1 | LSB of DOUT |
|---|---|---|---|---|
| 0 | 400 mV | 0.5 to 1.3 V | 160 kohm | 195.4 uV |
| 1 | 350 mV | 0.55 to 1.25 V | 140 kohm | 171.0 uV |
| 2 | 300 mV | 0.6 to 1.2 V | 120 kohm | 146.6 uV |
| 3 | 250 mV | 0.65 to 1.15 V | 100 kohm | 122.1 uV |
| 4 | 200 mV | 0.7 to 1.1 V | 80 kohm | 97.7 uV |
| 5 | 150 mV | 0.75 to 1.05 V | 60 kohm | 73.3 uV |
| 6 | 100 mV | 0.8 to 1.0 V | 40 kohm | 48.9 uV |
| 7 | 50 mV | 0.85 to 0.95 V | 20 kohm | 24.4 uV |

FS(G) = 400 (8-G)/8 mV. DOUT reads +2047 at VCM + FS and -2047 at VCM - FS. An input beyond full
scale gives the clamped code with OVR set, and the next frame in range reads normally.

## Ports

| Port | Direction | Level | Use |
|---|---|---|---|
| VDDA, VSSA | supply | 1.62-1.98 V | analog blocks, quantizer and switch drivers |
| VDDD, VSSD | supply | 1.62-1.98 V | logic |
| VIN | input | 0.5-1.3 V | monitor voltage, from a buffer of at most 20 ohm |
| VCM | input | 0.9 V | the zero, from the chip's reference through about 100 ohm |
| VREFP, VREFN | input | 1.4 V, 0.4 V | DAC references, from the chip's reference through about 100 ohm |
| IBIAS | input | 10 uA sunk | from the chip's bias block (+-20% over corners) |
| CLK | input | 10 MHz | 1 ns edges |
| RST_N | input | | asserts asynchronously, releases synchronously |
| G[2:0] | input | | gain range, synchronised and taken at a frame boundary |
| TEST | input | | test mode, synchronised and taken at a frame boundary |
| cfg_we, cfg_addr[3:0], cfg_wdata[15:0] | input | | trim register writes, on CLK rising |
| DOUT[11:0] | output | | trimmed result, two's complement, +-FS = +-2047 |
| RES[15:0] | output | | untrimmed full-precision result for the tester, 1/16384 of the DAC level |
| OVR | output | | the frame's input lay beyond full scale |
| VALID | output | | one clock when DOUT, RES and OVR change |
| BS | output | | the raw bitstream, in test mode only |

VCM, VREFP and VREFN must come from the same reference that the monitor front end uses: the
converter's zero is VCM itself, and it has no divider of its own.

## Frame timing

| Clock of the frame | Converter | Logic |
|---|---|---|
| 0 to 127 | converts, one decision a clock (the first is the quantizer's preset) | accumulates the decisions; the previous frame's trim is applied over clocks 0 to 27 |
| 28 | | VALID high for this clock: DOUT, RES and OVR of the previous frame |
| 128 | C1 shorted, both DACs parked, amp2 clears C2 and starts its autozero | takes G and TEST for the next frame, and the frame's sums and trim words |
| 129, 130 | autozero | |
| 131 | autozero released, C1 still shorted | |

A frame's result therefore arrives at clock 28 of the frame after it, 3.1 us after its last
decision. The trim words are taken at clock 128, so a write while a frame converts applies to that
frame's result.

G and TEST may change at any time. Each bit passes a two-stage synchroniser, and a new word is taken
only when two successive samples agree, at the next frame boundary. The frame that starts there
converts with it, and its result carries it, so you can tell which range every result belongs to by
counting frames from the change. After RST_N is released the first frame starts five clocks later.

## Test mode and trim

With TEST high, the input switch opens VIN from the ladder and the ladder's top is tied to VCM, so
the converter reads its own zero; BS then carries the raw decisions. The tester derives the trim per
range:

1. Convert the zero in test mode and read RES.
2. Convert a tester voltage at VCM + 75% FS, as two voltages 1/2 LSB apart, and average their RES.
3. Compute the offset word from the zero (in 1/16 LSB) and the gain word from the +75% point (in
   2^-14), and write both.
4. Convert VCM - 75% FS the same way and check the trimmed result.

Take every point from RES, not from DOUT: RES carries the conversion's full precision. Refer the
tester voltages to VCM as the converter sees it. The zero may be the first frame after power-up or
after a change of range: those frames read within 1/4 LSB of the next.

Trim registers, written with cfg_we high on a CLK rising edge:

| cfg_addr | Word | Unit | Range |
|---|---|---|---|
| 2G | offset of range G | 1/16 LSB | +-6550 (+-20% FS) |
| 2G + 1 | gain of range G, less 1 | 2^-14 | +-3277 (+-20%) |

Writes beyond a word's range saturate at its limit, and reset clears every word. The trimmed result
is DOUT = (RES_LSB - offset/16) (1 + gain/2^14), rounded half up and clamped, where RES_LSB is RES
in LSB (RES x 10235/2^16).

## Decode

A frame's 128 decisions y_k in {-1, +1} give S1 = sum y_k and S2 = sum y_k (127 - k). RES is
2 (S2 + 19/8 S1) rounded half up, that is floor((8 S2 + 19 S1 + 2)/4). The weight 19/8 is the
loop's a2/(b1 c2) + 1/2 - tau/T at its nominal constants. At the slow and fast corners the loop's
time constants move by about +25% and -22%, which shows as a gain error of up to about 0.9% of
reading before trim, and the trim removes it.

## Results

Every row below is a figure that the sign-off run judged, with its worst value over the corners tt
(1.8 V, 27 C), ss (1.62 V, -20 C, resistors and capacitors high) and ff (1.98 V, 85 C, low). The
modulator benches simulate the drawn afe_core from its extracted netlist and the other blocks from
their schematics, with wire loads. Rows from the model use parameters that block simulations of the
same netlists measured at the same corner. Noise comes from ngspice's `.noise` for OTA1, with the
resistors' 4kT/R added by hand because the kit's poly resistors are noiseless in ngspice, so the
SNDR rows are estimates.

<!-- results -->
<!-- /results -->

![Transfer error and INL at G=0 and G=7](transfer.png)

![Model output spectrum at -3 dBFS](spectrum.png)

![Model SNDR against level, and noise and dynamic range by range](model_sndr.png)

![Analog power by block](power.png)
