# correction seed of the first design point, in GHz: at ff_85 its top band end read 2.7056 on the schematic
# and 2.8101 extracted (design review, Sizing plan, second turn, Z2); every other entry is its extracted
# figure on both sides, so it carries no shift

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

[ff_0]
f_low_schematic = 2.0244
f_low_extracted = 2.0244
f_high_schematic = 2.7964
f_high_extracted = 2.7964

[ff_85]
f_low_schematic = 1.9866
f_low_extracted = 1.9866
f_high_schematic = 2.7056
f_high_extracted = 2.8101
