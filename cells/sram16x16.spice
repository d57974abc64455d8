* sram16x16 top: row decoder and 16 columns, column i holds bit i of every word
.subckt sram16x16 a0 a1 a2 a3
+ din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ pch_b wl_en we sae vdd vdd_array vss

* row decoder
xdec a0 a1 a2 a3 wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss rowdec

* columns, column 0 next to the decoder and column 15 farthest from it
xcol0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_b we sae din0 dout0 vdd vdd_array vss column
xcol1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_b we sae din1 dout1 vdd vdd_array vss column
xcol2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_b we sae din2 dout2 vdd vdd_array vss column
xcol3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_b we sae din3 dout3 vdd vdd_array vss column
xcol4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_b we sae din4 dout4 vdd vdd_array vss column
xcol5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_b we sae din5 dout5 vdd vdd_array vss column
xcol6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_b we sae din6 dout6 vdd vdd_array vss column
xcol7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_b we sae din7 dout7 vdd vdd_array vss column
xcol8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_b we sae din8 dout8 vdd vdd_array vss column
xcol9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_b we sae din9 dout9 vdd vdd_array vss column
xcol10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_b we sae din10 dout10 vdd vdd_array vss column
xcol11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_b we sae din11 dout11 vdd vdd_array vss column
xcol12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_b we sae din12 dout12 vdd vdd_array vss column
xcol13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_b we sae din13 dout13 vdd vdd_array vss column
xcol14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_b we sae din14 dout14 vdd vdd_array vss column
xcol15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_b we sae din15 dout15 vdd vdd_array vss column

* Estimated wordline wire across the 16 columns. The 32 pass gates of the
* provisional cell give about 14 fF, so the wire brings each wordline to 40 fF.
cwire_wl0 wl0 vss 26f
cwire_wl1 wl1 vss 26f
cwire_wl2 wl2 vss 26f
cwire_wl3 wl3 vss 26f
cwire_wl4 wl4 vss 26f
cwire_wl5 wl5 vss 26f
cwire_wl6 wl6 vss 26f
cwire_wl7 wl7 vss 26f
cwire_wl8 wl8 vss 26f
cwire_wl9 wl9 vss 26f
cwire_wl10 wl10 vss 26f
cwire_wl11 wl11 vss 26f
cwire_wl12 wl12 vss 26f
cwire_wl13 wl13 vss 26f
cwire_wl14 wl14 vss 26f
cwire_wl15 wl15 vss 26f

* estimated phase-line wire across the 16 columns
cwire_pch pch_b vss 10f
cwire_we we vss 10f
cwire_sae sae vss 10f
.ends sram16x16
