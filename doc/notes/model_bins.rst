Replica current off by 15 to 20 percent
=======================================

The first runs of the stages and the mirror put 2.4 mA through the input
stage and 6.7 mA through the driver, where the replicas ask for 2.0 mA and
5.5 mA. The replicas are single-finger devices and the RF devices have 40
and 120 fingers of the same 4 um finger.

Cause: ngspice without ``ngbehavior=hsa`` picks the SKY130 model bin from
the total width, so W=160 nf=40 lands in the wide-device bin while W=4 nf=1
does not. At equal VGS the two differ by about 15 % per finger.

Fix: every simulation runs with ``set ngbehavior=hsa``, as the kit's own
set-up does and as signoff does for its runs. The bin is then chosen from
the finger width, and the replica, the bias core and the RF devices share
one bin. With it the driver carries 5.9 mA for a 137.5 uA replica current.
