# Output sink current 40 % high

The output followers first drew 7.1 mA each instead of 5 mA. The sinks had been drawn as 1200 um of
l=0.5u in 50 fingers, whose finger width is four times that of the mirror's unit, and the kit model's
narrow-width terms make a wide finger carry more current per micrometre at the same gate voltage.

The sinks now use 200 fingers, so that each finger is as wide as a unit finger of the mirror, and carry
5.0 mA at tt. Every mirror in the design keeps the unit's finger width (6 um at l=0.5u).
