* Test circuit for the noise bench's measurement: the BP reading source carries the thermal noise
* current of a resistor r (ohm) alone; isig is the named input.
isig 0 nin dc 0 ac 1
* (the bench adds its 1 ohm reading source hbpn on vibp)
rin nin 0 1k
vibp nbp 0 0
rn nbp 0 {r}
