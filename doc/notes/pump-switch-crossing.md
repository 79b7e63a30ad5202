# Glitches on the pump's cascode nodes

## What failed

With kit inverters driving the steering switches, the up cascode node swung from 0.67 V to 1.0 V
and the down cascode node from 0.52 V to 0.33 V on every edge. The pump current showed spikes of
-360 uA and +280 uA, and DN reached the output about 15 ps before UP.

## Cause

Both polarities crossed at mid-supply, where each PMOS pair (gates at up and upb) and each NMOS
pair (dn and dnb) is briefly off on both sides. The current source then charges its own cascode
node, which is dumped into the output when the switch closes. The wide PMOS switches also loaded
the UP drivers more than the NMOS switches loaded the DN drivers.

## Fix

The last stage of each output is an own inverter with skewed strength. The up and upb drivers have
a strong pull-down (4 um NMOS, 3 um PMOS), so the PMOS switches cross low and make before they
break. The dn and dnb drivers have a strong pull-up (8 um PMOS, 1.5 um NMOS), so the NMOS switches
cross high. The up cascode node now swings by about 0.1 V.
