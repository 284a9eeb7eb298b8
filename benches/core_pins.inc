* ldo_core control pins at VIN level through 10k, set by b0..b4 (code), hb (half cell) and cb (CAL)
* a high pin follows vin as a level shifter's output does
EPt0 pt0 0 vin 0 {b0}
RPt0 pt0 t0 10k
EPt0b pt0b 0 vin 0 {1-b0}
RPt0b pt0b t0b 10k
EPt1 pt1 0 vin 0 {b1}
RPt1 pt1 t1 10k
EPt1b pt1b 0 vin 0 {1-b1}
RPt1b pt1b t1b 10k
EPt2 pt2 0 vin 0 {b2}
RPt2 pt2 t2 10k
EPt2b pt2b 0 vin 0 {1-b2}
RPt2b pt2b t2b 10k
EPt3 pt3 0 vin 0 {b3}
RPt3 pt3 t3 10k
EPt3b pt3b 0 vin 0 {1-b3}
RPt3b pt3b t3b 10k
EPt4 pt4 0 vin 0 {b4}
RPt4 pt4 t4 10k
EPt4b pt4b 0 vin 0 {1-b4}
RPt4b pt4b t4b 10k
EPhalf phalf 0 vin 0 {hb}
RPhalf phalf half 10k
EPhalfb phalfb 0 vin 0 {1-hb}
RPhalfb phalfb halfb 10k
EPcal pcal 0 vin 0 {cb}
RPcal pcal cal 10k
EPcalb pcalb 0 vin 0 {1-cb}
RPcalb pcalb calb 10k
EPv1rst pv1rst 0 vin 0 {0}
RPv1rst pv1rst v1rst 10k
EPv1rstb pv1rstb 0 vin 0 {1}
RPv1rstb pv1rstb v1rstb 10k
EPv1holdb pv1holdb 0 vin 0 {1}
RPv1holdb pv1holdb v1holdb 10k
EPpassoff ppassoff 0 vin 0 {0}
RPpassoff ppassoff passoff 10k
EPpasson ppasson 0 vin 0 {1}
RPpasson ppasson passon 10k
EPenb penb 0 vin 0 {0}
RPenb penb enb 10k
