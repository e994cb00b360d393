* @TITLE@
* ------------------------------------------------------------------------------------------
* mini_template.sp  Smallest deck template for the fill tests
* ------------------------------------------------------------------------------------------
.options @OPTIONS@
vdd vpwr 0 @VDD@
.control
* @ENTRY_BEGIN@
echo ENTRY @KEY@
alter @v_a[pwl] = [ 0 0 1 @LEVEL@ ]
tran 1e-12 @TSTOP@
echo STATUS @KEY@ $curplot
* @ENTRY_END@
.endc
.end
