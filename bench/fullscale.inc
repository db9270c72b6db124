* two-tone input rms, both tones together, so each tone peaks at fs_rms
* 1% IMD3 is reached near 80 pA at ff_hot and 90 pA at ss_cold
.param fs_rms=70p
