* column
.subckt column A
.ends column
