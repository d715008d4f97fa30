# khuskewrx

khuskewrx is a 10 Gb/s NRZ receiver slice for the backplane ports of a switch ASIC, on IHP SG13G2. It takes the differential signal at the pads and delivers 32-bit words at 312.5 MHz, which the logic turns into 64-bit words at 156.25 MHz. The fast path is npn13G2 current-mode logic on a 2.5 V supply (`vcc`), clocked at half rate from a 5 GHz clock. Bias, trim, the slow demultiplexer and the logic are sg13_lv CMOS on 1.2 V (`vdd`).

What sets it apart is its even/odd skew calibration. The two half-rate DFE latches are treated as the two quantizers of a time-interleaved converter. With the far end sending 1100 slightly off frequency, counters record where adjacent samples disagree, the clock paths are swapped and the count repeated, and the average of the two steps a 4-bit delay trim on the odd clock. The swap takes the latches' own offsets out of the estimate.

(README under construction: results follow once the lane has run.)
