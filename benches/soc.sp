* SoC side of the logic pins

* dvdd from the SoC's core supply through the resistance of its strap, and en held high
* by a gate with 1 kohm of output resistance. good_lv carries the input of the ready
* logic's first flip-flop, the only part of that logic that the analog part sees.
.subckt soc_pins dvdd en good_lv vss
vdvdd dvdd_source vss {dvdd}
rdvdd dvdd_source dvdd 1
ven en_source vss {dvdd}
ren en_source en 1k

* input of the ready logic's synchroniser, with its wire
cgood_lv good_lv vss 5f
.ends soc_pins
