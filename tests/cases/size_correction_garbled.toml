# a seed cut off in its first table

[tt_27]
f_low_schematic = 2.1018
f_low_extracted = 
