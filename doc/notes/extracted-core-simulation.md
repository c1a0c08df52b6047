# Simulating the extracted core

Four things broke or slowed down once the models configuration took the drawn
avemdac_amp from its extraction.

The small-signal decks printed the tail current from a device probe,
`@n.xamp.xota.xmtail...[ids]`. The extracted netlist is flat and renumbered, so
the probe found no device and ngspice voided the run. The decks now feed the
amplifier's supply pin through a zero-volt source and print its current.

Magic extracts every finger as a transistor of its own, 540 of them against 81 in
the schematic, and the stage bench at tt went from 62 to 155 CPU seconds. The
netlist that signoff simulates is now Magic's with the fingers of each device
merged back into one multi-finger instance (layout/merge_fingers.py, named by the
cell's `extracted` key). It keeps every wiring capacitor, and the DC gain moved by
less than 0.001 dB.

The first CI run with the merged netlist stopped at once, because
`signoff extract signoff/avemdac_amp.toml` refused a configuration whose
`extracted` file did not exist yet. The extraction before the merge now runs from
layout/extract.toml, which names no merged netlist.

The supply-rejection bench echoed each held residue whole, and echo keeps six
digits, which is a 1 uV step on a disturbance of about 25 uVpp. Its comparison
against a 0.1 ns run then moved by 0.51 dB at slow_cold, just over 1% of the
limit. With the residue and the supply echoed less their nominal values, and on the
merged netlist, the move was 0.44 dB, and the bench runs at 0.5 ns.
