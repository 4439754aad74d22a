* ----------------------------------------------------------------------------
* cache_load.inc: load capacitor, and the shunt by a relative path
* ----------------------------------------------------------------------------

cload b 0 10f
.include cache_shunt.inc
