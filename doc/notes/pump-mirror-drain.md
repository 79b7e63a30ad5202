# Pump current short of 200 uA

## What failed

The first pump gave 150 uA instead of 200 uA at typ, with UP and DN equal. The DN sink sat at
24 mV of drain voltage because its cascode (20 um by 0.25 um) needed 0.46 V of gate drive at
200 uA, so the sink was deep in triode. With a wider cascode the sink reached 0.18 V, and the
current rose to 178 uA, still 11 % short.

## Cause

The i_cp input is a diode, so its drain sits at its gate voltage (0.42 V at typ), while the sink
sits near 0.18 V. The sg13_lv NMOS loses about 11 % of its current over that step even at 1 um
length.

## Fix

The sinks and the input unit are 1 um long, the cascode is 40 um wide, and the input diode is
cascoded with the same bias (vcn), so the input unit sees the sink's drain voltage. The pin is
still the gate and drain of one diode-connected composite, as the bias convention asks. The pump
now gives 200.2 uA at typ and mid-window (schematic, hand run of the DC pump bench).
