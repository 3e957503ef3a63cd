* Test circuit for the noise bench's measurement: the BP reading source carries the thermal noise
* current of a resistor r (ohm) alone, and a noiseless copy of the input current isig with gain g
* through one pole at fp (Hz), built from controlled sources, which make no noise.
isig 0 nin dc 0 ac 1
vin nin 0 0
fx 0 nx vin 1
gx nx 0 nx 0 1m
cx nx 0 {1m / (2 * 3.141592653589793 * fp)}
gbp 0 nbp nx 0 {g * 1m}
* (the bench adds its 1 ohm reading source hbpn on vibp)
vibp nbp 0 0
rn nbp 0 {r}
