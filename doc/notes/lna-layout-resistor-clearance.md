# Poly resistors too close to the LNA's HBT cells

The first DRC of the drawn LNA (`signoff run signoff/lna.toml --only drc,lvs,pex`) found pSD and EXTBlock errors (pSD.a, pSD.b, EXTB.c) at the ends of Rload1, Rfeed1, Rfeed3, Rdegen3 and Rload2.

Cause: the script placed each rppd so that its outline touched or came within 0.3 um of the pSD box of the neighbouring npn13G2 cell. The resistor's pSD and the HBT's pSD then left slivers and notches under 0.31 um, and its EXTBlock came within 0.31 um of foreign pSD.

Fix: the script keeps every resistor's outline 0.5 um from the HBT cells' outlines, read from the kit's cells rather than typed in. DRC then found no error of these rules.
