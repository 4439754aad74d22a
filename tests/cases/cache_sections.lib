* ----------------------------------------------------------------------------
* cache_sections.lib: two sections, each reaching its own file
* ----------------------------------------------------------------------------

.lib fast
.INC 'cache_shunt.inc'
.endl fast

.lib slow
.include "cache_load.inc"
.endl slow
