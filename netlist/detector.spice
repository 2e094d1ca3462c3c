* detector: the tuning loop's phase detector, from its leaves

.subckt detector vdd vss inp inn isam calen sample latch swap decision

* bias, enable and reference levels
xbias vdd vss isam calen en enb pb vr vry det_bias

* preamp into the sampling capacitors
xpre vdd vss inp inn pb ap an det_preamp
xsam vss ap an gs gc gsb gcb rac rad rbc rbd vr xap xan xbp xbn det_sample

* gain stages, each with its own offset stored at the first sample
xg2 vdd vss pb xap xan xbp xbn d2p d2n det_cross
xs2 vss d2p d2n rac rad vry yp yn det_store side=5u
xg3 vdd vss pb yp yn d3p d3n det_gain
xs3 vss d3p d3n rac rad vry zp zn det_store side=5u
xg4 vdd vss pb zp zn d4p d4n det_gain
xs4 vss d4p d4n rac rad vry wp wn det_store side=10u

* DC-coupled screen: the latch's kick stays off the stored nodes
xg5 vdd vss pb wp wn d5p d5n det_gain
xlat vdd vss d5p d5n ck en decision det_latch

* strobe entry: sample and latch each drive two gate inputs
xisb vdd vss sample sb det_inv wn=0.3u wp=0.6u
xisd vdd vss sample sd0 det_inv wn=0.3u wp=0.6u
xilb vdd vss latch lb det_inv wn=0.3u wp=0.6u
xiwb vdd vss swap wb det_inv wn=0.3u wp=0.6u
xiwt vdd vss wb wt det_inv wn=0.3u wp=0.6u

* delay lines: they time the re-closing of the resets after the latch has decided
xsd vdd vss sd0 sd3 sd4 det_delay
xld vdd vss lb ld3 ld4 det_delay

* sampling strobes: the first sample opens rac as sample falls, the second rbc as latch rises. A falling
* and a rising strobe cannot reach falling gates through the same number of inverting gates, so sample
* passes one light inverter more, and both then pass the same OAI21 and the same two-inverter delay to
* the shorts rad and rbd, whose opening sets the sampled difference.
xrac vdd vss sb sd4 en rac det_oai21 wn=0.6u wp=1.2u
xrbc vdd vss latch ld3 en rbc det_oai21 wn=0.6u wp=1.2u
xrad vdd vss rac rad det_lag
xrbd vdd vss rbc rbd det_lag

* track and swap switches open one inverter after rbd
xrbo vdd vss rbd rbo det_inv wn=0.3u wp=0.6u
xgs vdd vss rbo wt gs det_nor2 wn=0.3u wp=1.2u
xgc vdd vss rbo wb gc det_nor2 wn=0.3u wp=1.2u
xgsb vdd vss gs gsb det_inv wn=0.3u wp=0.6u
xgcb vdd vss gc gcb det_inv wn=0.3u wp=0.6u

* latch clock: evaluates for three delay stages after latch falls
xck vdd vss lb ld3 en ck det_nand3 wn=0.9u wp=0.6u
.ends detector
