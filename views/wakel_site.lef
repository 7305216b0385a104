# ==============================================================================
# wakel_site.lef
# Row site of the Wakel library cells
# ==============================================================================

VERSION 5.7 ;

SITE wakel_site
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.040 BY 2.450 ;
END wakel_site

END LIBRARY
