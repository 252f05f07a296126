# b3's stack too close to Q3's emitter bar

The drawn LNA broke rule M2.e at one place, at (0, 17.117) in the cell, and the kit's DRC deck as `signoff run` calls it reported no error there.

Cause: the stack that takes b3 from Ccouple's bottom plate up to Q3's base bar ran on Metal2 to the top of the base strip. Q3's Metal2 emitter bar starts 0.235 um above that edge. Both are wider than 0.39 um and run side by side for 2 um, where the rule asks for 0.24 um. The deck checks M2.e as a separation between Metal2 and its own wide part, and KLayout's default shielding lets the wide bar's own edge hide the pair. The same check with shielding off (`transparent`), run in KLayout on the earlier GDS, reports it.

Fix: the stack's Metal2 to Metal5 now stop at the bottom of the base strip and Metal1 alone goes on into the bar, which leaves 0.475 um of Metal2 space. The deck's M2.e check with shielding off then reports nothing, and the kit's deck still passes. A plain space check of each of Metal1 to Metal5 in both drawn cells, kept to pairs beside a part wider than the rule's width, with the widths, runs and spaces of M1.e to M5.e and M1.f to M5.f, also reports nothing. These two checks ran in KLayout outside CI and are not part of it. The shorter stack takes 0.24 fF off b3 in the extracted cell (signoff's pex of the layouts of 38c306c and 9f6c7fa).
