* photodiode bench model: junction with its dark current as saturation current, and junction capacitance; the deck adds the photocurrent

.subckt photodiode cathode anode
* forward bias below the anode clamps the cathode, as the junction does
Bdark cathode anode I=20f*pow(2, (temper - 27) / 8) * (1 - exp(min(-v(cathode, anode) / (8.617e-5 * (temper + 273.15)), 40)))
Cj cathode anode 2.5p
.ends photodiode
