* OCORE row of Verilog-A blocks, the topology of the network schematic
* The deck gives the model cards receptor_fit, follower_fit, element_fit and half_fit, the last
* an element of half the bias current.

.subckt ocore_row pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ raw0 raw1 raw2 raw3 raw4 raw5 raw6 raw7 raw8 raw9 raw10 raw11 raw12 raw13 raw14 raw15
+ sm0 sm1 sm2 sm3 sm4 sm5 sm6 sm7 sm8 sm9 sm10 sm11 sm12 sm13 sm14 sm15

* receptors
nrec0 pd0 out0 receptor_fit
nrec1 pd1 out1 receptor_fit
nrec2 pd2 out2 receptor_fit
nrec3 pd3 out3 receptor_fit
nrec4 pd4 out4 receptor_fit
nrec5 pd5 out5 receptor_fit
nrec6 pd6 out6 receptor_fit
nrec7 pd7 out7 receptor_fit
nrec8 pd8 out8 receptor_fit
nrec9 pd9 out9 receptor_fit
nrec10 pd10 out10 receptor_fit
nrec11 pd11 out11 receptor_fit
nrec12 pd12 out12 receptor_fit
nrec13 pd13 out13 receptor_fit
nrec14 pd14 out14 receptor_fit
nrec15 pd15 out15 receptor_fit

* followers
nraw0 out0 raw0 follower_fit
nsm0 out0 sm0 follower_fit
nraw1 out1 raw1 follower_fit
nsm1 out1 sm1 follower_fit
nraw2 out2 raw2 follower_fit
nsm2 out2 sm2 follower_fit
nraw3 out3 raw3 follower_fit
nsm3 out3 sm3 follower_fit
nraw4 out4 raw4 follower_fit
nsm4 out4 sm4 follower_fit
nraw5 out5 raw5 follower_fit
nsm5 out5 sm5 follower_fit
nraw6 out6 raw6 follower_fit
nsm6 out6 sm6 follower_fit
nraw7 out7 raw7 follower_fit
nsm7 out7 sm7 follower_fit
nraw8 out8 raw8 follower_fit
nsm8 out8 sm8 follower_fit
nraw9 out9 raw9 follower_fit
nsm9 out9 sm9 follower_fit
nraw10 out10 raw10 follower_fit
nsm10 out10 sm10 follower_fit
nraw11 out11 raw11 follower_fit
nsm11 out11 sm11 follower_fit
nraw12 out12 raw12 follower_fit
nsm12 out12 sm12 follower_fit
nraw13 out13 raw13 follower_fit
nsm13 out13 sm13 follower_fit
nraw14 out14 raw14 follower_fit
nsm14 out14 sm14 follower_fit
nraw15 out15 raw15 follower_fit
nsm15 out15 sm15 follower_fit

* raw-side dummies, both halves on one node
ndummy0 raw0 raw0 element_fit
ndummy1 raw1 raw1 element_fit
ndummy2 raw2 raw2 element_fit
ndummy3 raw3 raw3 element_fit
ndummy4 raw4 raw4 element_fit
ndummy5 raw5 raw5 element_fit
ndummy6 raw6 raw6 element_fit
ndummy7 raw7 raw7 element_fit
ndummy8 raw8 raw8 element_fit
ndummy9 raw9 raw9 element_fit
ndummy10 raw10 raw10 element_fit
ndummy11 raw11 raw11 element_fit
ndummy12 raw12 raw12 element_fit
ndummy13 raw13 raw13 element_fit
ndummy14 raw14 raw14 element_fit
ndummy15 raw15 raw15 element_fit

* elements
ne0 sm0 sm1 element_fit
ne1 sm1 sm2 element_fit
ne2 sm2 sm3 element_fit
ne3 sm3 sm4 element_fit
ne4 sm4 sm5 element_fit
ne5 sm5 sm6 element_fit
ne6 sm6 sm7 element_fit
ne7 sm7 sm8 element_fit
ne8 sm8 sm9 element_fit
ne9 sm9 sm10 element_fit
ne10 sm10 sm11 element_fit
ne11 sm11 sm12 element_fit
ne12 sm12 sm13 element_fit
ne13 sm13 sm14 element_fit
ne14 sm14 sm15 element_fit

* end halves
nhalf0 sm0 sm0 half_fit
nhalf15 sm15 sm15 half_fit
.ends
