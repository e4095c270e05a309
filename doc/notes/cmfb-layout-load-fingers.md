# cmfb_amp layout: loads drawn as 4 um fingers moved CMC by 14 mV
Seen: the first layout drew XMLA and XMLB (W = 8 each) as an A B B A quad of 4 um fingers. LVS matched (parallel fingers merge to W = 8), but the cmfb_amp_gain bench at tt gave CMC = 0.693 V on the extracted netlist against 0.679 V on the schematic.
Cause: the kit's pfet_01v8 model is not the same at 4 um and 8 um finger width; two 4 um fingers need a different VSG from one 8 um finger at the same current. The ota's CMC devices (W = 48, nf = 6) copy XMLA with 8 um fingers, so the copy ratio moved. Folding the extracted loads back into single 8 um devices gave the schematic's CMC again (0.677 V in the same run).
Fix: XMLA and XMLB are one 8 um finger each, side by side on a shared VDD strip, and XMCP (which copies XMLB) is an 8 um finger beside them. Extracted CMC at tt is 0.6791 V against 0.6789 V from the schematic (signoff sim signoff/cmfb_amp.toml cmfb_amp_gain, with and without --schematic). The lvt pair keeps its 4 um A B B A quad: that moved CMC by less than 0.1 mV and the gain by 1.6 %.
