* two-tone input rms, both tones together, so each tone peaks at fs_rms
.param fs_rms=40p
