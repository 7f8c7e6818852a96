backend_saves: back-end decisions with every latch node saved
*------------------------------------------------------------------------------
* backend_saves.sp  back-end decisions, every latch node saved
*------------------------------------------------------------------------------
* The same circuit and check as backend with 43 more vectors saved, the tails and latch nodes
* of every comparator that it judges.
* A decision that moves with the save list alone is taken by the time step.
.control
save o5p o5n o6p o6n r5l r5h r6l r6h f0 f1 f2 f3 f4 f5 f6 ph1 ph1b ph2 ph2b ph1e ph2e
+ xs5.xcmpl.tail xs5.xcmpl.dp xs5.xcmpl.dn xs5.xcmpl.lp xs5.xcmpl.ln xs5.xcmph.tail xs5.xcmph.dp
+ xs5.xcmph.dn xs5.xcmph.lp xs5.xcmph.ln xs5.ckl xs6.xcmpl.tail xs6.xcmpl.dp xs6.xcmpl.dn
+ xs6.xcmpl.lp xs6.xcmpl.ln xs6.xcmph.tail xs6.xcmph.dp xs6.xcmph.dn xs6.xcmph.lp xs6.xcmph.ln
+ xs6.ckl xs7.xcmp1.tail xs7.xcmp1.lp xs7.xcmp1.ln xs7.xcmp2.tail xs7.xcmp2.lp xs7.xcmp2.ln
+ xs7.xcmp3.tail xs7.xcmp3.lp xs7.xcmp3.ln xs7.xcmp4.tail xs7.xcmp4.lp xs7.xcmp4.ln
+ xs7.xcmp5.tail xs7.xcmp5.lp xs7.xcmp5.ln xs7.xcmp6.tail xs7.xcmp6.lp xs7.xcmp6.ln
+ xs7.xcmp7.tail xs7.xcmp7.lp xs7.xcmp7.ln xs7.clk
.endc
.include $ROOT/benches/backend.inc
.end
