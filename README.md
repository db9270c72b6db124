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

## Ports

| Pin | Kind | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| iin | current input | signal, bipolar around 0, from a source of 10 GOhm or more |
| iref | current input | PTAT reference drawn from vdd, 150 pA at 27 C for f0 = 13 Hz |
| range | static CMOS level | 0: I0 = iref, 1: I0 = 10*iref |
| k2 k1 k0 | static CMOS level | K = (k+1)/6, code 2 gives Q = 2 |
| ilp ihp ibp inotch iap | current outputs | into a next stage held near vdd/2 |

## Results

RESULTS_TABLE

## Use

The project needs ngspice 45, the sky130A kit under PDK_ROOT, Python 3 with numpy and scipy, and `signoff`, the sign-off command installed on the machine. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list in signoff/pending.

| Command | Action |
|---|---|
| `make typ` | ac, noise and two-tone benches of the whole filter at tt, RANGE = 0, K code 2 |
| `make test` | the measurement scripts' tests (the test command of CI) |
| `make signoff` | `signoff run signoff/rutin.toml`, every row at every corner |

CI runs `.ci/run`, which installs the Python packages, runs `make test`, runs `signoff run` on each configuration in signoff/ and prints signoff/pending.
