# Bare-stage sweep failed its operating point at fast

The first sweep left inb, fb and the stage-2 bias output floating, with only capacitors on them, and it fed two bias copies from one reference source. At fast and 125 C the operating point failed. Each bias copy now has its own references, b2 is loaded by 10 kohm, and the sweep decks carry rshunt = 1e12 ohm.
