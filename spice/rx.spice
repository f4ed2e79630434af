* tiara-null receiver

* Receiver core without its LO drivers
.subckt rx_core RFP RFN G0 G1 G2 G3 OUTIP OUTIN OUTQP OUTQN D0 D1 D2 D3 VG VDD VSS
xmix RFP RFN G0 G1 G2 G3 BBIP BBIN BBQP BBQN VSS mixer
xslice_i BBIP BBIN OUTIP OUTIN MAINIP MAININ AUXIP AUXIN D0 D1 D2 D3 VBN VBP SU VDD VSS slice
xslice_q BBQP BBQN OUTQP OUTQN MAINQP MAINQN AUXQP AUXQN D0 D1 D2 D3 VBN VBP SU VDD VSS slice
xbias VBN VBP VG SU AUXIP AUXIN AUXQP AUXQN VDD VSS bias

* The bias lines, aux sense lines and LO gate nets carry their wire estimates inside bias and lo_driver.

* baseband routes from the mixer to each slice, 150 um of Metal3 at 0.2 fF/um
xwire_bbip BBIP VSS cparasitic c=30f
xwire_bbin BBIN VSS cparasitic c=30f
xwire_bbqp BBQP VSS cparasitic c=30f
xwire_bbqn BBQN VSS cparasitic c=30f
.ends rx_core

* Receiver
.subckt rx RFP RFN LO0 LO1 LO2 LO3 OUTIP OUTIN OUTQP OUTQN D0 D1 D2 D3 VDD VSS
xcore RFP RFN G0 G1 G2 G3 OUTIP OUTIN OUTQP OUTQN D0 D1 D2 D3 VG VDD VSS rx_core
xlo LO0 LO1 LO2 LO3 G0 G1 G2 G3 VG VDD VSS lo_driver
.ends rx
