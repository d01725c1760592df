(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "top")
 (VENDOR "etwave test")
 (PROGRAM "etwave test case")
 (DIVIDER /)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "sg13g2_dfrbp_1")
  (INSTANCE ff)
  (DELAY
   (ABSOLUTE
    (IOPATH (posedge CLKX) Q (0.1234::0.1234) (0.1187::0.1187))
   )
  )
 )
)
