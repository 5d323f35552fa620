# Benches: the power-up output window read the kicks on vcm

The first normal-mode power-up runs put the return of the outputs inside vcm plus and minus 150 mV at 9.1 ms at tt and 10.5 ms at ss_cold, although the outputs themselves were inside 2 to 3 ms earlier.
The measurement took each output against the vcm waveform, and vcm reaches the front end through the bench's 10 kohm.
At each clk edge the switches kick it by up to 0.3 V for under a nanosecond, which was read as an excursion of the outputs.
The window is now taken about vcm's level over the last 5 ms, in both power-up benches. The same waveforms then give 6.2 and 8.3 ms, and the test-mode runs 5.2 and 7.4 ms in place of 5.8 and 7.9 ms.
