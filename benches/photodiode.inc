* Photodiode bench model: photocurrent and the kit's n+/p-substrate junction

.subckt photodiode SN VSS current=0
IPH SN VSS {current}
* 8 um x 8 um junction, a fill factor of 16% in a 20 um pixel
XDJ VSS SN dantenna w=8u l=8u
.ends photodiode
