* tiara-null baseband model

* One channel
.subckt slice_bb bbp bbn outp outn mainp mainn auxp auxn
+ rb=100 rf1=1.33k cf1=1.2p
+ a0m=1000 f1m=1e6 f2m=1e9 k3m=0 cinm=0 enm=0 fcm=0
+ rf2=850 cf2=0.18p
+ a0a=1000 f1a=1e6 f2a=1e9 k3a=0 cina=0 ena=0 fca=0
+ gm=0.013 g3=0 cinl=0 coutl=0 goutl=0 inl=0 fcl=0
+ rcomb=400

* The models are local to the subcircuit, so each instance gets its own parameters.
.model opamp_main opamp_bb a0={a0m} f1={f1m} f2={f2m} k3={k3m} cin={cinm} en={enm} fc={fcm}
.model opamp_aux opamp_bb a0={a0a} f1={f1a} f2={f2a} k3={k3a} cin={cina} en={ena} fc={fca}
.model lnta lnta_bb gm={gm} g3={g3} cin={cinl} cout={coutl} gout={goutl} inoise={inl} fc={fcl}

* build the main TIAs
rbp bbp inmp {rb}
rf1p inmp mainp {rf1}
cf1p inmp mainp {cf1}
namp_mainp inmp mainp opamp_main

rbn bbn inmn {rb}
rf1n inmn mainn {rf1}
cf1n inmn mainn {cf1}
namp_mainn inmn mainn opamp_main

* feed the aux TIAs from the LNTAs
nlntap bbp lntap lnta
rf2p lntap auxp {rf2}
cf2p lntap auxp {cf2}
namp_auxp lntap auxp opamp_aux

nlntan bbn lntan lnta
rf2n lntan auxn {rf2}
cf2n lntan auxn {cf2}
namp_auxn lntan auxn opamp_aux

* cross the combiner, because the main path inverts
rcomb_auxp auxp outp {rcomb}
rcomb_mainn mainn outp {rcomb}
rcomb_auxn auxn outn {rcomb}
rcomb_mainp mainp outn {rcomb}
.ends slice_bb

* Receiver on the RF envelope
.subckt rx_bb xi xq outip outin outqp outqn
+ k=0.9 phi=0 rsw=20 rs=100 crf=0 flo=1e9 s3=0 s3q=0 cn=10p
+ rb=100 rf1=1.33k cf1=1.2p
+ a0m=1000 f1m=1e6 f2m=1e9 k3m=0 cinm=0 enm=0 fcm=0
+ rf2=850 cf2=0.18p
+ a0a=1000 f1a=1e6 f2a=1e9 k3a=0 cina=0 ena=0 fca=0
+ gm=0.013 g3=0 cinl=0 coutl=0 goutl=0 inl=0 fcl=0
+ rcomb=400

* convert to baseband
.model mixer mixer_bb k={k} phi={phi} rsw={rsw} rs={rs} crf={crf} flo={flo} s3={s3} s3q={s3q}
nmix xi xq bbip bbin bbqp bbqn mixer

* load the baseband nodes
cnip bbip 0 {cn}
cnin bbin 0 {cn}
cnqp bbqp 0 {cn}
cnqn bbqn 0 {cn}

* add the I and Q channels
xi bbip bbin outip outin mainip mainin auxip auxin slice_bb
+ rb={rb} rf1={rf1} cf1={cf1}
+ a0m={a0m} f1m={f1m} f2m={f2m} k3m={k3m} cinm={cinm} enm={enm} fcm={fcm}
+ rf2={rf2} cf2={cf2}
+ a0a={a0a} f1a={f1a} f2a={f2a} k3a={k3a} cina={cina} ena={ena} fca={fca}
+ gm={gm} g3={g3} cinl={cinl} coutl={coutl} goutl={goutl} inl={inl} fcl={fcl}
+ rcomb={rcomb}

xq bbqp bbqn outqp outqn mainqp mainqn auxqp auxqn slice_bb
+ rb={rb} rf1={rf1} cf1={cf1}
+ a0m={a0m} f1m={f1m} f2m={f2m} k3m={k3m} cinm={cinm} enm={enm} fcm={fcm}
+ rf2={rf2} cf2={cf2}
+ a0a={a0a} f1a={f1a} f2a={f2a} k3a={k3a} cina={cina} ena={ena} fca={fca}
+ gm={gm} g3={g3} cinl={cinl} coutl={coutl} goutl={goutl} inl={inl} fcl={fcl}
+ rcomb={rcomb}
.ends rx_bb
