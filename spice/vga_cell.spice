* vga_cell
.subckt vga_cell inp inn sp sn sa xa sb xb vbn vbc vss
* HALF A
XHA inp inn daa dba vbn vbc vss vga_halfpair
XQA daa dba sp sn sa xa vss vga_quad

* HALF B
XHB inp inn dab dbb vbn vbc vss vga_halfpair
XQB dab dbb sp sn sb xb vss vga_quad
.ends vga_cell
