* Seventeen tones above the LO and seventeen below, on a 10 MHz grid, from 50 ohm and DC blocked.
* The including deck defines flo and emf.

Vu1 u1 0 sin(0 {emf} {flo+20e6} 0 0 0)
Vu2 u2 u1 sin(0 {emf} {flo+50e6} 0 0 23)
Vu3 u3 u2 sin(0 {emf} {flo+80e6} 0 0 91)
Vu4 u4 u3 sin(0 {emf} {flo+110e6} 0 0 205)
Vu5 u5 u4 sin(0 {emf} {flo+140e6} 0 0 5)
Vu6 u6 u5 sin(0 {emf} {flo+170e6} 0 0 187)
Vu7 u7 u6 sin(0 {emf} {flo+200e6} 0 0 61)
Vu8 u8 u7 sin(0 {emf} {flo+230e6} 0 0 257)
Vu9 u9 u8 sin(0 {emf} {flo+260e6} 0 0 135)
Vu10 u10 u9 sin(0 {emf} {flo+290e6} 0 0 35)
Vu11 u11 u10 sin(0 {emf} {flo+320e6} 0 0 297)
Vu12 u12 u11 sin(0 {emf} {flo+350e6} 0 0 241)
Vu13 u13 u12 sin(0 {emf} {flo+380e6} 0 0 207)
Vu14 u14 u13 sin(0 {emf} {flo+410e6} 0 0 195)
Vu15 u15 u14 sin(0 {emf} {flo+440e6} 0 0 205)
Vu16 u16 u15 sin(0 {emf} {flo+470e6} 0 0 237)
Vu17 u17 u16 sin(0 {emf} {flo+500e6} 0 0 291)
Vl1 l1 u17 sin(0 {emf} {flo-10e6} 0 0 11)
Vl2 l2 l1 sin(0 {emf} {flo-40e6} 0 0 43)
Vl3 l3 l2 sin(0 {emf} {flo-70e6} 0 0 117)
Vl4 l4 l3 sin(0 {emf} {flo-100e6} 0 0 233)
Vl5 l5 l4 sin(0 {emf} {flo-130e6} 0 0 29)
Vl6 l6 l5 sin(0 {emf} {flo-160e6} 0 0 211)
Vl7 l7 l6 sin(0 {emf} {flo-190e6} 0 0 89)
Vl8 l8 l7 sin(0 {emf} {flo-220e6} 0 0 283)
Vl9 l9 l8 sin(0 {emf} {flo-250e6} 0 0 163)
Vl10 l10 l9 sin(0 {emf} {flo-280e6} 0 0 59)
Vl11 l11 l10 sin(0 {emf} {flo-310e6} 0 0 317)
Vl12 l12 l11 sin(0 {emf} {flo-340e6} 0 0 263)
Vl13 l13 l12 sin(0 {emf} {flo-370e6} 0 0 227)
Vl14 l14 l13 sin(0 {emf} {flo-400e6} 0 0 211)
Vl15 l15 l14 sin(0 {emf} {flo-430e6} 0 0 223)
Vl16 l16 l15 sin(0 {emf} {flo-460e6} 0 0 251)
Vl17 l17 l16 sin(0 {emf} {flo-490e6} 0 0 307)
Rrf l17 rf_x 50
Crf rf_x rf_in 10n
