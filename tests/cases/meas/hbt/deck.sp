XQ99 c b e 0 npn13G2 (the title line, which is not an element)
* hbt-list test deck: two levels of hierarchy, includes from two folders, a nested
* definition, comments, continuation lines, parameters, a .lib line, a .control block
* and lines after .end.
.lib /no/such/kit.lib hbt_typ
.include cells/pair.sp
.INCLUDE "cells/buf.sp"
.global vdd
Vcc vcc 0 2.5
XQTOP c_top b_top 0 0 npn13G2 Nx=1 m=2 ; top level: bare nets
X1 in_p in_n o_p o_n vbn vcc vss harx_pair
X2 o_p o_n q_p q_n vbn vcc gnd harx_buf
+ K=2
X3 harx_dummy
Q5 a b c 0 npn13G2v area=1 ; a bare Q element of a kit HBT model, four nodes
.control
.include no_such_control_file.txt
.endc
.end
XQafter a b c d npn13G2
