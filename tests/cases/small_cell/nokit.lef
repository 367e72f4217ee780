# ----------------------------------------------------------------------
# nokit.lef  Outlines of the made-up nokit cells
# ----------------------------------------------------------------------

MACRO nokit_inv_1
  CLASS CORE ;
  SIZE 1.38 BY 2.72 ;
END nokit_inv_1

MACRO nokit_dlxtp_1
  CLASS CORE ;
  SIZE 4.6 BY 2.72 ;
END nokit_dlxtp_1

END LIBRARY
