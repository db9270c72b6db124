# RUTIN

RUTIN is a class-AB sinh-domain universal biquad for the EEG channel of a wearable monitor chip, on SKY130. One companding filter delivers low-pass, high-pass, band-pass, notch and all-pass current outputs. The input current is compressed by a SINH^-1 operator into a gate voltage, two lossless sinh-domain integrators close a two-integrator loop, and eight SINH expanders turn the compressed states back into output currents. The bias current I0 sets the pole frequency (f0 = I0/(pi*C*UT)) and the current ratio K sets Q = 1/K. At I0 = 150 pA the band-pass sits at 13 Hz.

```
          iin                                  +---------- K*S(cbp) <--+
           |                                   |    +----- S(clp) <--+ |
           v                                   v    v                | |
      COMPRESSOR --iin--> SUMMER --chp--> INTEGRATOR 1 --cbp--> INTEGRATOR 2 --clp
      iin chp cbp clp --> EXPANDERS --> ilp ihp ibp inotch iap
      iref range k[2:0] --> BIAS --> vq vbn vbp vkn vkp vcn pre
```

Every translinear half is one unit transistor with its gate on a compressed node: an nfet_01v8 with its source on the vbn line, or a pfet_01v8 with source and well on the vbp line. The bias block sets those lines with flipped-voltage followers whose replica is a unit device with its gate on vq, so each half carries exactly I0 at the quiescent point and the n and p halves split every signal geometrically (i_n * i_p = I0^2).

## Blocks

| Block | File | Function |
|---|---|---|
| rutin_filter | circuit/rutin_filter.spice | the whole filter |
| rutin_bias | circuit/rutin_bias.spice | I0 and K*I0 from iref, the lines vq, vbn, vbp, vkn, vkp and vcn, the power-up signal pre |
| rutin_compressor | circuit/rutin_compressor.spice | complementary diode pair, v(iin) = vq + UT*asinh(iin/2I0), with a 1 pF input pole |
| rutin_summer | circuit/rutin_summer.spice | S(chp) = S(iin) - K*S(cbp) - S(clp) |
| rutin_integrator | circuit/rutin_integrator.spice | i_C = 2*I0*sinh/cosh into 94 pF, with its precharge |
| rutin_sn, rutin_sp, rutin_cp | circuit/ | -S, +S and C (cosh) cells |
| rutin_muldiv | circuit/rutin_muldiv.spice | 2*I0*i1/i2 for a bipolar i1, with the geometric splitter |
| rutin_expander, rutin_expander_neg | circuit/ | +S and -S into an output pin, cascoded |

## Ports

| Pin | Kind | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iin | current input | signal, bipolar around 0, from a source of 10 GOhm or more |
| iref | current input | PTAT reference drawn from vdd, 150 pA at 27 C for f0 = 13 Hz |
| range | static CMOS level | 0: I0 = iref, 1: I0 = 11*iref, which raises f0 by a factor of 9.5 to 9.7 |
| k2 k1 k0 | static CMOS level | K = (k+1)/6, code 2 gives Q = 2 |
| ilp ihp ibp inotch iap | current outputs | into a next stage held near vdd/2 |

## Results

Every figure below comes from `signoff run signoff/rutin.toml` on the schematic netlist (no block is drawn yet), at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, passives high) and ff_hot (1.98 V, 70 C, passives low), with 20 fixed-seed mismatch samples at tt. Worst and range are over the corners, or over the samples for the mismatch rows. Full scale is 40 pA rms for the two tones together (bench/fullscale.inc).

| Row | Limit | Worst | Range | Status |
|---|---|---|---|---|
| BP f0 | 9.1 to 16.9 Hz | 11.04 Hz (ss_cold) | 11.04 to 14.92 Hz | met |
| f0 ratio, RANGE=1 over RANGE=0 | 9 to 11 | 9.54 (tt) | 9.54 to 9.74 | met |
| Q | 1.6 to 2.4 | 2.07 (tt) | 2.06 to 2.07 | met |
| BP gain at f0 | -1 to +1 dB | +0.62 dB (ff_hot) | +0.42 to +0.62 dB | met |
| IMD3 at full scale | 1% at most | 0.58% (ss_cold) | 0.13 to 0.58% | met |
| SNR at full scale, 0.5 to 50 Hz | 50 dB at least | 38.5 dB (ff_hot) | 38.5 to 43.7 dB | not met, pending |
| Supply power, tt | 50 nW at most | 19.7 nW | | met |
| Model f0 against the transistors | 5% at most | | | model not built, pending |
| Outputs working, tt | 5 | 5 | | met |
| Outputs working, every corner | 5 | 5 | | met |
| LP step settling (stability) | 400 ms at most | 205 ms (ss_cold) | 176 to 205 ms | met |
| Start-up from a 0 V supply | 500 ms at most | 261 ms (ss_cold) | 246 to 261 ms | met |
| f0 over mismatch | 9.1 to 16.9 Hz | 11.56 Hz | 11.56 to 14.34 Hz | met |
| f0 ratio over mismatch | 9 to 11 | 9.27 | 9.27 to 9.79 | met |
| Q over mismatch | 1.6 to 2.4 | 2.22 | 1.91 to 2.22 | met |
| BP gain over mismatch | -1 to +1 dB | +1.05 dB | +0.05 to +1.05 dB | not met, pending |
| Dynamic range, tt (stretch) | 56 dB at least | 42.1 dB | | not met |
| Q at 5 Hz, 70 C (stretch) | 1.6 to 2.4 | 2.04 | 2.02 to 2.04 | met |

The same run bounds the project's own figures: the integrators' operating-point offsets from vq (0.57 mV at most), Q at K code 1 (3.13 to 3.20) and code 4 (1.23 to 1.24), the compressor and summer step overshoots (10.9% at most), the release of pre (27 to 39 ms) and the bias followers' rebound (8.9% at most). The open items, with their reasons, are listed in signoff/pending.

## Use

The project needs ngspice 45, the sky130A kit under PDK_ROOT, Python 3 with numpy and scipy, and `signoff`, the sign-off command installed on the machine. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list in signoff/pending.

| Command | Action |
|---|---|
| `make typ` | ac, noise and two-tone benches of the whole filter at tt, RANGE = 0, K code 2; like `signoff sim`, it exits non-zero while a row is missed at tt (snr today) |
| `make test` | the measurement scripts' tests (the test command of CI) |
| `make signoff` | `signoff run signoff/rutin.toml`, every row at every corner |

CI runs `.ci/run`, which installs the Python packages, runs `make test`, runs `signoff run` on each configuration in signoff/ and prints signoff/pending.
