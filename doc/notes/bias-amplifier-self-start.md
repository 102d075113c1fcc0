# Bias amplifier started the core by itself

## What was seen

With the start-up branch disconnected (Mkick's drain left open), the cell still came up after pd was released, at every corner. The start-up testbench could therefore not tell a working start-up branch from a broken one.

## Cause

With the core off, its nodes are at gnd, so the amplifier's input pair conducts. Charge left on the amplifier's tail, mirror and well nodes in power-down, and later the backward path from the output through the input pair, gave the NMOS mirror enough current to pull ztat down, and the core then ran. The zero state was not stable. We tried holding every amplifier node low in power-down and parting the output from ztat with a switch, but the charge shared at the switch still dropped ztat by about 0.9 V.

## Fix

Mfoot, the amplifier's path to gnd, is now gated by start_sense, the diode voltage of a 5 uA copy of the core current. With the core off there is no such current, the amplifier has no path to gnd, and nothing but Mkick can pull ztat down. The core's zero state is then stable, the start-up branch is the only way out of it, and a start-up branch left open makes the start-up testbench fail.
