channel insertion loss at 8 GHz, pad to pad, 100-ohm differential ports
.include channel/channel.sp

* legs driven +1 and -1 behind 50 ohm, so v(padp) - v(padn) is Sdd21
Vp sp 0 dc 0 ac 1
Vn sn 0 dc 0 ac -1
Rsp sp txp 50
Rsn sn txn 50
Xchannel txp txn padp padn channel
Rlp padp 0 50
Rln padn 0 50

.ac lin 16 1e9 16e9

.control
run
let sdd21_db = db(v(padp) - v(padn))
meas ac sdd21_8g_db find sdd21_db at=8e9
let loss_db = -sdd21_8g_db
print loss_db
.endc
.end
