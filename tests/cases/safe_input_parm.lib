* ------------------------------------------------------------------------
* safe_input_parm.lib  made-up model cards for the kit-limit reader
* ------------------------------------------------------------------------
* Unequal values, so that a pair read from the wrong parameter shows.

.model test_nmos psp103va                      type          =  +1
+ level         =  103.60                      tr            =  27.0
+ SWSOA = 'SWSOA'
+ VGS_MAX = 1.5 VGD_MAX = 1.4 VGB_MAX = 1.3
+ VDS_MAX = 1.2 VDB_MAX = 1.1 VSB_MAX = 0.9

* a comment between cards
.model test_nmos_rf pspnqs103va                type          =  +1
+ level         =  103.60                      tr            =  27.0
* a comment inside a card
+ vgs_max = 2.5e0 VGD_MAX=2.4 VGB_MAX = 2.3
+ VDS_MAX = 2.2 VDB_MAX = 2.1 VSB_MAX = 1.9

.model test_missing psp103va                   type          =  +1
+ VGS_MAX = 1.6 VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.6 VDB_MAX = 1.6

.model test_garbled psp103va                   type          =  +1
+ VGS_MAX = 1.6 VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.6.2 VDB_MAX = 1.6 VSB_MAX = 1.6

.model test_no_equals psp103va                 type          =  +1
+ VGS_MAX = 1.6 VGD_MAX = 1.6 VGB_MAX 1.6
+ VDS_MAX = 1.6 VDB_MAX = 1.6 VSB_MAX = 1.6

.model test_twice psp103va                     type          =  +1
+ VGS_MAX = 1.6 VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.6 VDB_MAX = 1.6 VSB_MAX = 1.6 VGS_MAX = 1.7

.model test_after psp103va                     type          =  +1
+ VGS_MAX = 1.6 VGD_MAX = 1.6 VGB_MAX = 1.6
+ VDS_MAX = 1.6 VDB_MAX = 1.6

.model test_next psp103va                      type          =  +1
+ VSB_MAX = 1.6
