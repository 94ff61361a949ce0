# Phase margin lost through the bias lines

The first amp_stab deck drove four loops from one levels block, and every load capacitor returned to the
50 ohm vcm node. vcmi follows vcm through its replica, so the loads dragged vcmi, which is the inp of every
amplifier, and the bleed Cgd moved pbias. The loops read 37 to 46 degrees although the amplifier alone gave
100 degrees. Each loop now has its own levels block with a second amplifier, the loads return to the stiff
side of the vcm source, and levels decouples pbias, nbias and the tail level with 5 pF MiM capacitors.
