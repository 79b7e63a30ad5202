# Bias start-up leg holding on when cold

## What failed

In the first cut the start-up leg never let go below room temperature. At ss, 1.14 V and −40 °C
the kick device still carried 10.6 µA in the operating point, x sat 163 mV above vref and i_vco
was 117.0 µA where the amplifier would have set about 87 µA. At tt, 1.2 V and −40 °C the leg
carried 7.5 µA (84 mV), and at the fast corner (ff, 1.26 V, −40 °C) 2.3 µA (14 mV, outputs
about 4 % high). In the en step and the supply ramp the leg current stayed above 0.1 µA to the
end of the run. These figures come from the bias bench's decks run by hand on the first-cut
block (`benches/bias.py` with the corner's header, schematic).

## Cause

The sense device that clears the kick gate (ns) was a 1 µm by 0.13 µm NMOS on the tail diode's
gate. Its gate sits at the voltage of a 1 µm long diode at 10 µA (0.50 V at ss and −40 °C), which
is below the threshold of the short device at low temperature, so it carried less than the weak
pull-up's 0.5 µA. ns stayed near 0.56 V, the kick device pulled the mirror gate down against
the amplifier, and every output ran high. This happens wherever the short device's threshold rises above
the long diode's gate voltage, which is why it got worse with cold and with the ss corner.

## Fix

The sense device is now a copy of the tail diode (2 µm by 1 µm on nb). Once the amplifier runs it
sinks about 10 µA against a pull-up of 0.3 to 1.0 µA at every corner, temperature and supply
from 1.14 to 1.26 V, so ns falls within 10 mV of vss. The kick device was lengthened from 0.5 to
2 µm so that it leaks less once off (25 nA at ff, 125 °C against 41 nA). Before en, nb is held
at vss, so the sense device is off and the pull-up raises ns. The only other stable state of
the loop is the zero-current one (pg at VDD, nb at vss), which the kick leaves, and the leg lets
go once the tail carries 3 to 10 % of its current.

With the fix, the leg current falls below 0.1 µA within 66 ns of en or of the supply reaching
its final value, and every output ends within 0.001 % of its operating point (bias bench,
schematic, at typ, slow and fast, each at −40 and 125 °C, and fast at 125 °C and 1.14 V). At
ss, 1.14 V and −40 °C the offset is 0.94 mV and i_vco 87.1 µA.
