# Capacitive divider at the comparator input could not advance the trip

The planned time advance was a capacitive divider from vint to the comparator input, reset to
vrefh with the integrator, with an rppd in series with its lower capacitor. With ratio k the
input moves k times as far as vint, so vint must swing 0.70 V / k at gain code 226. Keeping vint
above 0.10 V needs k of at least 0.88, and the advance R C2 (1 - k) of about 5 ns then needs
R C2 near 40 ns. With C1 near Cint that is an rppd of 3 to 4 Mohm, whose own substrate
capacitance (about 43 fF a side for each Mohm at 0.5 um) is larger than C2. The network would
settle in about 80 ns against a 94 ns period at 1.42 uA, and every gain code under about 205
would drive vint below 0.10 V.

The advance was moved into the integrator feedback instead. A second capacitor cadvance in series
with an rppd radvance sits across Cint, both together 190 fF, and the advance node is reset to vrefh
with vint. During a ramp vint runs radvance cadvance^2 / (Cint + cadvance) ahead of the charge on sum,
about 5 ns with 258 kohm, 60 fF and 130 fF, and the network settles in about 11 ns. The
comparator still sees the full vint swing, so gain codes 114 to 511 keep their range.
