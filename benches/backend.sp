backend: 1.5-bit cell driving the last cell and the flash
*------------------------------------------------------------------------------
* backend.sp  back-end decisions, the nodes that the check reads
*------------------------------------------------------------------------------
.control
save o5p o5n o6p o6n r5l r5h r6l r6h f0 f1 f2 f3 f4 f5 f6 ph1 ph1b ph2 ph2b ph1e ph2e
.endc
.include $ROOT/benches/backend.inc
.end
