* ============================================================================
* noise_write.inc        Spectra of the noise bench for plot_noise.py
* ============================================================================
* appended to a copy of benches/noise.sp; noise1 is channel 0, noise3 channel 4
set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise_ch0.txt inoise_spectrum onoise_spectrum
setplot noise3
wrdata noise_ch4.txt inoise_spectrum onoise_spectrum
