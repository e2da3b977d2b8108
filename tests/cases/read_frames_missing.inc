* read_frames.inc with no READ in frame 2
VREAD read 0 pwl(0 0 220.5u 0 220.51u 1 221.51u 1 221.52u 0 450.5u 0 450.51u 1 451.51u 1
+ 451.52u 0)
VOUT out 0 pwl(0 2.3 465.5u 2.7655)
RREAD read 0 1k
ROUT out 0 1k
