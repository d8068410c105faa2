* -----------------------------------------------------------------------------
* record.spice -- sampling record of the column-level benches
* -----------------------------------------------------------------------------
* Included after a deck's own control block. The deck saves the nodes
* written below; tools/column_report.py reads column.data.

.control
let auto_zero   = v(xcolumn.auto_zero)
let select_row0 = v(xcolumn.select_row0)
let select_row1 = v(xcolumn.select_row1)
let pd00 = v(pd00)
let pd01 = v(pd01)
let pd02 = v(pd02)
let pd03 = v(pd03)
let pd10 = v(pd10)
let pd11 = v(pd11)
let pd12 = v(pd12)
let pd13 = v(pd13)
let col0 = v(xcolumn.col0)
let col1 = v(xcolumn.col1)
let col2 = v(xcolumn.col2)
let col3 = v(xcolumn.col3)
set wr_singlescale
set wr_vecnames
wrdata column.data auto_zero select_row0 select_row1 pd00 pd01 pd02 pd03 pd10 pd11 pd12 pd13 col0 col1 col2 col3
.endc
