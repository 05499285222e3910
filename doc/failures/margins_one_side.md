# Margins bench blind to one side of a pair

The margins bench probed one device of each stack, the I half's M1 for the pairs. With the gain stage's
load R2 ten times too long, outp of both gain stages fell and their M2 devices left saturation, yet the
bench read a least margin of 73.4 mV at tt and the row vds_margin was met (signoff sim on a patched copy,
2026-12-23).

The bench now probes both devices of the balun, gain-stage, VM and VGA pairs and both halves. The same
fault then reads -143.6 mV on the gain stage's M2, and the design as built reads the same least margins
as before, 76.2, 62.3, 53.6 and 63.5 mV at tt, ss_cold, ss_hot and ff_cold (CI run of commit f36b0bd).
