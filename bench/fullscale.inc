* two-tone input rms, both tones together, so each tone peaks at fs_rms
* imd3 is 0.71% here at ss_cold, the worst corner of the level sweep
.param fs_rms=150p
