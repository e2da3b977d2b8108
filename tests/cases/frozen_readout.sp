* frozen_readout: the noise bench's reset-state read-out on known node voltages
* The test puts the bench's .param line for $PARAMS and its EOBS line for $EOBS.
$PARAMS
VOUT xdut.ctia_out 0 2.0
VSUM in 0 0.3
$EOBS
.control
op
print v(obs)
.endc
.end
