# the first point's seed without its ff_0 table

[tt_27]
f_low_schematic = 2.1018
f_low_extracted = 2.1018
f_high_schematic = 2.8668
f_high_extracted = 2.8668

[tt_0]
f_low_schematic = 2.1257
f_low_extracted = 2.1257
f_high_schematic = 2.8601
f_high_extracted = 2.8601

[tt_85]
f_low_schematic = 2.0502
f_low_extracted = 2.0502
f_high_schematic = 2.8755
f_high_extracted = 2.8755

[ss_0]
f_low_schematic = 2.2158
f_low_extracted = 2.2158
f_high_schematic = 2.9182
f_high_extracted = 2.9182

[ss_85]
f_low_schematic = 2.1388
f_low_extracted = 2.1388
f_high_schematic = 2.9348
f_high_extracted = 2.9348

[ff_85]
f_low_schematic = 1.9866
f_low_extracted = 1.9866
f_high_schematic = 2.7056
f_high_extracted = 2.8101
