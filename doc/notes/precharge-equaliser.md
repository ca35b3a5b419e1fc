# Bit-line split left after the precharge

With a 0.84 um equaliser the two bit-lines of a pair were still 6.5 mV apart at the end of
the restore time, which eats into the sense amplifier's split.

We doubled the equaliser to 1.68 um, which leaves 0.4 mV.
