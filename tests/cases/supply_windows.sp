* Test circuit for the supply bench's measurement: the supply source delivers ion (A) from 5 us to
* 60 us and ioff (A) otherwise. The source's current is negative when it delivers power.
vdd nvdd 0 0
rdd nvdd 0 1e12
bdd nvdd 0 i = time > 5u && time < 60u ? ion : ioff
