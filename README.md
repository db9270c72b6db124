# RUTIN

RUTIN is a class-AB sinh-domain universal biquad for the EEG channel of a wearable monitor chip, on SKY130. One companding filter delivers low-pass, high-pass, band-pass, notch and all-pass current outputs. The input current is compressed by a SINH^-1 operator into a gate voltage, two lossless sinh-domain integrators close a two-integrator loop, and eight SINH expanders turn the compressed states back into output currents. The bias current I0 sets the pole frequency (f0 = I0/(pi*C*UT)) and the current ratio K sets Q = 1/K. At I0 = 150 pA the band-pass sits near 12.7 Hz at tt, centred on the 9.1 to 16.9 Hz window of the corners.

```
          iin                                  +---------- K*S(cbp) <--+
           |                                   |    +----- S(clp) <--+ |
           v                                   v    v                | |
      COMPRESSOR --iin--> SUMMER --chp--> INTEGRATOR 1 --cbp--> INTEGRATOR 2 --clp
      iin chp cbp clp --> EXPANDERS --> ilp ihp ibp inotch iap
      iref range k[2:0] --> BIAS --> vq vbn vbp vkn vkp vcn pre
```

Every translinear half is one unit transistor of 32/1 um with its gate on a compressed node: an nfet_01v8 with its source on the vbn line, or a pfet_01v8 with source and well on the vbp line. At W/L = 32 the kit's pfet keeps a nearly constant subthreshold slope up to the currents of RANGE=1, so the sinh and cosh cells stay consistent and the integrators stay linear. The bias block sets the lines with flipped-voltage followers whose replica is a unit device with its gate on vq, so each half carries exactly I0 at the quiescent point and the n and p halves split every signal geometrically.

## Blocks

| Block | File | Function |
|---|---|---|
| rutin_filter | circuit/rutin_filter.spice | the whole filter |
| rutin_bias | circuit/rutin_bias.spice | I0 and K*I0 from iref, the lines vq, vbn, vbp, vkn, vkp and vcn, the power-up signal pre |
| rutin_compressor | circuit/rutin_compressor.spice | complementary diode pair of two units a half, v(iin) = vq + UT*asinh(iin/4I0), with an input pole near 1.1 kHz |
| rutin_summer | circuit/rutin_summer.spice | S(chp) = S(iin) - K*S(cbp) - S(clp) |
| rutin_integrator | circuit/rutin_integrator.spice, layout/rutin_integrator.py | i_C = 2*I0*sinh/cosh into 100 pF, with its precharge, drawn and signed off extracted |
| rutin_sn, rutin_sp, rutin_cp | circuit/ | -S, +S and C (cosh) cells |
| rutin_muldiv | circuit/rutin_muldiv.spice | 2*I0*i1/i2 for a bipolar i1, with the geometric splitter |
| rutin_expander, rutin_expander_neg | circuit/ | +S and -S into an output pin, cascoded |

## Ports

| Pin | Kind | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iin | current input | signal, bipolar around 0, from a source of 10 GOhm or more |
| iref | current input | PTAT reference drawn from vdd, 150 pA at 27 C for f0 = 13 Hz |
| range | static CMOS level | 0: I0 = iref, 1: I0 = 10*iref, which raises f0 by a factor of 9.7 to 10.7 |
| k2 k1 k0 | static CMOS level | K = (k+1)/6, code 2 gives Q = 2 |
| ilp ihp ibp inotch iap | current outputs | into a next stage held near vdd/2 |

## Results

Every figure below comes from `signoff run signoff/rutin.toml`, in which the integrators are the extracted netlist of the drawn core and the other blocks are schematics, at the corners tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, passives high) and ff_hot (1.98 V, 70 C, passives low), with 20 fixed-seed mismatch samples at tt. Worst and range are over the corners, or over the samples for the mismatch rows. Full scale is 70 pA rms for the two tones together (bench/fullscale.inc).

| Row | Limit | Worst | Range | Status |
|---|---|---|---|---|
| BP f0 | 9.1 to 16.9 Hz | 11.40 Hz (ss_cold) | 11.40 to 12.95 Hz | met |
| f0 ratio, RANGE=1 over RANGE=0 | 9 to 11 | 10.71 (ff_hot) | 9.71 to 10.71 | met |
| Q | 1.6 to 2.4 | 1.93 (ff_hot) | 1.93 to 1.97 | met |
| BP gain at f0 | -1 to +1 dB | -0.44 dB (ff_hot) | -0.44 to -0.09 dB | met |
| IMD3 at full scale | 1% at most | 0.81% (ff_hot) | 0.48 to 0.81% | met |
| SNR at full scale, 0.5 to 50 Hz | 50 dB at least | 44.7 dB (ff_hot) | 44.7 to 47.2 dB | not met, pending |
| Supply power, tt | 50 nW at most | 20.6 nW | | met |
| Model f0 against the transistors | 5% at most | | | model not built, pending |
| Outputs working, tt | 5 | 5 | | met |
| Outputs working, every corner | 5 | 5 | | met |
| LP step settling (stability) | 400 ms at most | 198 ms (ss_cold) | 174 to 198 ms | met |
| Start-up from a 0 V supply | 500 ms at most | 224 ms (ff_hot) | 190 to 224 ms | met |
| f0 over mismatch | 9.1 to 16.9 Hz | 15.11 Hz | 11.19 to 15.11 Hz | met |
| f0 ratio over mismatch | 9 to 11 | 9.54 | 9.54 to 9.97 | met |
| Q over mismatch | 1.6 to 2.4 | 1.72 | 1.72 to 2.27 | met |
| BP gain over mismatch | -1 to +1 dB | -0.72 dB | -0.72 to +0.33 dB | met |
| Dynamic range, tt (stretch) | 56 dB at least | 45.8 dB | | not met |
| Q at 5 Hz, 70 C (stretch) | 1.6 to 2.4 | 1.81 | 1.81 to 1.95 | met |

The same run prints the project's own rows. Those bounded by goals all hold: the integrators' operating-point offsets from vq (0.92 mV at most), Q at K code 1 (2.91 to 3.00) and code 4 (1.15 to 1.17), Q and BP gain at RANGE=1 (1.94 to 1.95, -0.03 to +0.02 dB), the compressor and summer step overshoots (10.7% at most), the release of pre (27 to 38 ms), vdd - vbp at RANGE=1 (0.38 V at least) and the bias followers' rebound (9.4% at most). Printed without a bound: IMD2 at full scale, 0.84 to 1.76%. Printed as unmet: the two-tone rows at RANGE=1 with tones and level scaled with f0 and I0, IMD3 0.53 to 1.04% against 1% and SNR 43.3 to 45.5 dB against 50 dB.

`signoff run signoff/integrator.toml` ends SIGNOFF PASS on the drawn core: no DRC error in the KLayout deck or in Magic, LVS matched, 150,650 um² and 1.75 pF of wiring, and its unity-gain frequency, which sets the band-pass f0, is 11.55 to 13.48 Hz at the three corners on the extracted netlist.

![integrator layout](doc/rutin_integrator_layout.png)

The open items, with their reasons, are listed in signoff/pending. The design notes hold the dynamic-range budget, the two-tone sweep, the crossing runs and each design failure with its fix. The corner runs of `make corners` are recorded in doc/corners.md and the crossing runs of `make crossings` in doc/crossings.md, both generated.

## Use

The project needs ngspice 45, the sky130A kit under PDK_ROOT, Magic and netgen (which the sign-off runs), Python 3 (numpy, scipy, pytest and the klayout module come from requirements.txt into build/venv), and `signoff`, the sign-off command installed on the machine. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list in signoff/pending.

| Command | Action |
|---|---|
| `make typ` | ac, noise and two-tone benches of the whole filter at tt, RANGE = 0, K code 2; like `signoff sim`, it exits non-zero while a row is missed at tt (snr today) |
| `make test` | the measurement scripts' tests (the test command of CI) |
| `make core` | draws the integrator (build/layout), extracts and matches it, and redraws its picture |
| `make signoff` | `signoff run signoff/rutin.toml`, every row at every corner |
| `make corners` | ac and two-tone benches at every process, supply and temperature pair and both RANGE settings, and the mismatch run, into doc/corners.md |
| `make crossings` | each block's shortest bench at the crossings, into doc/crossings.md |
| `make nodesets` | refits bench/nodeset.inc, Newton's starting guesses, after a circuit change |

Both of the first two commands build the project's Python environment (build/venv) from requirements.txt when it is missing. The IP holds no logic, so there is no logic bench or flow.

CI runs `.ci/run`, which installs the packages, runs `make test` and `make core`, runs `signoff run` on each configuration in signoff/ and prints signoff/pending.
