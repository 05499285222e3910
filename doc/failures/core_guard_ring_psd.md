# Guard ring pSD too close to the gate in the drawn core

The first KLayout run on gvs_core gave 1576 pSD.j errors, one on every finger. Each device is drawn
by the kit's Magic generator with its poly contacts on one side only, so that the drain and source
straps can leave on the other side. On that side the generator keeps its usual 0.22 um from the gate
end to the guard ring, and the ring's pSD came 0.22 um from the gate against the 0.30 um that the
rule asks for.

The devices are now generated with set_y_to_guard 0.32, which moves the ring out by 0.1 um on both
sides. The kit deck then found no pSD.j error.
