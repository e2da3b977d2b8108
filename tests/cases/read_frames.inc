* READ and OUT of the channel's frames 1 to 3 (the fixture's tf(n) = 5.5 us + n x 115 us,
* READ 100 us into each frame), OUT a ramp from 2.3 V at 1 V/ms
VREAD read 0 pulse(0 1 220.5u 10n 10n 1u 115u)
VOUT out 0 pwl(0 2.3 465.5u 2.7655)
RREAD read 0 1k
ROUT out 0 1k
