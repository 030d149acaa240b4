* Starting levels for the operating point of a bench that starts with EN high.
* At the fast corner with some mismatch draws the operating point otherwise
* fails, with the self-heating nodes running away during gmin stepping.
.nodeset v(x1.vbias)={vdd-0.02} v(x1.vload)={vdd-0.02} v(x1.vcas)=1.15 v(x1.vbrf)=0.83
+ v(x1.vbbl)=0.95 v(x1.vbef)=1.45 v(x1.ifn)=1.25 v(x1.rfb)=0.82
