v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------
* xschem_missing_symbol.sch  a symbol on no library path, which must fail
* ------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {absent_block.sym} 0 0 0 0 {name=x1}
C {res.sym} 200 0 0 0 {name=r1 value=1k}
C {gnd.sym} 200 30 0 0 {name=l1 lab=0}
C {gnd.sym} 200 -30 0 0 {name=l2 lab=0}
