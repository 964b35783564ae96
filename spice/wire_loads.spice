* Betuwa estimated wire loads outside the core

* Included by every bench that instantiates betuwa as xtop.

* squared clock into the core
cw_sq xtop.sq 0 5f
