# npn13G2 above 1.5 V VCE at wake-up

## What was seen

On the falling edge of pd, three transistors of the bias cell conducted with up to 2.6 V from collector to emitter at the fast corner: Qp, which copies the core current onto the PTAT line, the vtail replica and the vtail follower.

## Cause

All three have collectors that sit near vcc in power-down. Qp pulls the PTAT line down from vcc, so it conducts before its collector has come down. The replica sat in a beta-helper loop whose drive node rises one VBE above vtail before vtail itself has risen, and the follower's collector resistor carries little current while vtail is still near gnd.

## Fix

Qp's collector is held at gnd until the core runs (Mp_coll_hold, gated by the start-up node), and a cascode (Mp_casc) joins it to the PTAT line only when NOR(core_kill, start) is high. An earlier version with the cascode always on pulled the PTAT line to 0.44 V through the hold switch whenever the core failed to start, and every PTAT copy then ran at 2.5 times its current. The replica is now a diode stack, so its VCE is one VBE, and the follower's collector is clamped by a PMOS at about vtail + 1 V while vtail rises. On both pd edges every conducting npn13G2 of the cell now peaks at 1.26 V or less at all three corners, and in steady state each keeps at least 0.6 V.
