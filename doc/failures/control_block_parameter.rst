Parameter in a measure of the control block
===========================================

The first az_start bench wrote its measure as `td={ramp_start}` inside `.control`, where ngspice
does not expand deck parameters, and every run reported that the measure found nothing although
hit rose during the ramp. The measure now gives the delay as a number (240n), as the offset bench
does.
