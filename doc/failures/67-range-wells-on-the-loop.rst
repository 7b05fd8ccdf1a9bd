The range switch's wells on fb or vout broke the loop
=====================================================

The range's PMOS switches have their wells on vdd, and in the 10 MOhm range their junctions and gates couple the supply into r2b, which C2 holds to iin. Moving both wells to fb gave 2 dB at 1 kHz, but the fb pole fell from 17 to 5.6 MHz and the margin at 0 pF from 68.5 to 60.5 deg (loop bench on the schematic, tt). Moving them to vout raised the margin at 0 pF from 60 to 72 deg and the bandwidth fell from 89.7 to 87.6 kHz.

Cause: with the wells on fb, their capacitance to the substrate, several hundred fF for a 32 and a 40 um device, loads the network's node. With the wells on vout, their junctions put a capacitance from vout to r2b and fb that the loop bench's probe at Rc's vout end does not break, so the bench measured part of a loop and read a margin that the circuit does not have.

Fix: the wells stay on vdd. The device on R2's side (MS1P) is narrowed from 32 to 16 um instead, which halves what it couples into r2b: 2.5 dB more supply rejection at 1 kHz at ss_cold with the core extracted. Linearity in the 1 MOhm range goes from 0.066 to 0.089 % at ff_hot (schematic), inside its 0.1 %. At 8 um it was 0.135 %.
