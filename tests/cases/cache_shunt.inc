* ----------------------------------------------------------------------------
* cache_shunt.inc: shunt resistor that the tests rewrite
* ----------------------------------------------------------------------------

rshunt b 0 10k
