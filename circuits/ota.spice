* Rutlaf OTA

.include ota_bare.spice

* The transistors of ota_bare with the estimated wiring of one drawn OTA
.subckt ota inp inm out ib vdd vss
X1 inp inm out ib vdd vss da db nd sa sb ota_bare

* Local wiring
XCDA da vss cparasitic c=3f
XCDB db vss cparasitic c=3f
XCND nd vss cparasitic c=3f
XCSA sa vss cparasitic c=3f
XCSB sb vss cparasitic c=3f
XCIB ib vss cparasitic c=3f

.ends ota
