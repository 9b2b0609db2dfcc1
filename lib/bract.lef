# Bract cell LEF, written by signoff/lef.py; make lef. Do not edit.
# source: build/gds
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE bract_site
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.480 BY 3.330 ;
END bract_site

MACRO INV_X1
  CLASS CORE ;
  FOREIGN INV_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE bract_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.530 1.535 0.860 1.705 ;
        RECT 0.610 1.705 0.780 2.145 ;
        RECT 0.610 2.145 0.805 2.315 ;
        RECT 0.635 2.315 0.805 2.655 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.105 2.145 0.435 2.315 ;
        RECT 0.185 1.195 0.355 2.145 ;
        RECT 0.185 2.315 0.355 3.075 ;
        RECT 0.355 1.195 0.805 1.365 ;
        RECT 0.530 0.675 0.860 0.845 ;
        RECT 0.635 0.845 0.805 1.195 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.960 3.570 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.180 1.500 1.140 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.960 1.500 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.960 0.085 ;
      RECT 0.000 3.245 0.960 3.415 ;
      RECT 0.100 0.335 0.775 0.505 ;
      RECT 0.155 0.085 0.325 0.335 ;
      RECT 0.155 0.505 0.325 0.845 ;
      RECT 0.525 2.825 0.855 2.995 ;
      RECT 0.605 0.085 0.775 0.335 ;
      RECT 0.635 2.995 0.805 3.245 ;
  END
END INV_X1

MACRO NAND2_X1
  CLASS CORE ;
  FOREIGN NAND2_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE bract_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.120 1.535 0.450 1.705 ;
        RECT 0.155 1.705 0.325 2.315 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.980 1.535 1.310 1.705 ;
        RECT 1.115 1.705 1.285 2.315 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.120 0.335 0.800 0.505 ;
        RECT 0.550 2.145 0.880 2.315 ;
        RECT 0.550 2.825 0.880 2.995 ;
        RECT 0.630 0.505 0.800 0.845 ;
        RECT 0.630 1.535 0.800 2.145 ;
        RECT 0.630 2.315 0.800 2.825 ;
        RECT 0.635 0.845 0.800 1.535 ;
        RECT 0.800 0.675 0.805 1.705 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.440 3.570 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.440 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.180 1.500 1.620 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.440 1.500 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.440 0.085 ;
      RECT 0.000 3.245 1.440 3.415 ;
      RECT 0.125 2.485 0.455 2.655 ;
      RECT 0.200 0.675 0.375 1.365 ;
      RECT 0.200 2.825 0.375 3.075 ;
      RECT 0.200 3.075 0.370 3.245 ;
      RECT 0.205 2.655 0.375 2.825 ;
      RECT 0.980 2.485 1.310 2.655 ;
      RECT 0.985 0.335 1.315 0.505 ;
      RECT 0.985 0.675 1.315 0.845 ;
      RECT 1.060 0.085 1.285 0.335 ;
      RECT 1.060 0.505 1.285 0.675 ;
      RECT 1.060 0.845 1.285 1.365 ;
      RECT 1.065 2.655 1.235 3.245 ;
  END
END NAND2_X1

MACRO AOI21_X1
  CLASS CORE ;
  FOREIGN AOI21_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE bract_site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.535 0.215 2.315 ;
        RECT 0.215 1.195 1.165 1.365 ;
        RECT 0.215 1.365 0.385 2.315 ;
        RECT 1.165 1.115 1.335 1.445 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.560 1.535 0.890 1.705 ;
        RECT 0.635 1.705 0.805 2.315 ;
        RECT 0.805 2.145 1.590 2.315 ;
        RECT 1.590 2.145 1.765 2.655 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.940 1.195 2.270 1.365 ;
        RECT 2.015 0.675 2.245 1.195 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.510 0.675 1.840 0.845 ;
        RECT 1.595 0.845 1.765 1.705 ;
        RECT 1.765 1.535 2.245 1.705 ;
        RECT 1.935 2.145 2.265 2.315 ;
        RECT 1.935 2.485 2.265 2.655 ;
        RECT 2.015 2.655 2.245 2.995 ;
        RECT 2.075 1.705 2.245 2.145 ;
        RECT 2.075 2.315 2.245 2.485 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.400 3.570 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.180 1.500 2.580 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.400 1.500 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.400 0.085 ;
      RECT 0.000 3.245 2.400 3.415 ;
      RECT 0.130 0.675 1.160 0.845 ;
      RECT 0.135 2.485 1.415 2.655 ;
      RECT 0.215 2.655 0.385 3.245 ;
      RECT 0.425 0.085 0.595 0.505 ;
      RECT 0.555 2.825 1.840 2.995 ;
      RECT 0.595 0.335 0.890 0.505 ;
      RECT 1.080 0.335 1.410 0.505 ;
      RECT 1.160 0.505 1.330 0.925 ;
      RECT 1.805 0.085 1.975 0.505 ;
      RECT 1.975 0.335 2.270 0.505 ;
  END
END AOI21_X1

MACRO OAI21_X1
  CLASS CORE ;
  FOREIGN OAI21_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE bract_site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.555 1.535 0.885 1.705 ;
        RECT 0.635 1.195 0.805 1.535 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.080 1.535 1.410 1.705 ;
        RECT 1.115 1.195 1.330 1.535 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.935 1.535 2.265 1.705 ;
        RECT 2.075 1.705 2.245 2.315 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.510 2.485 1.840 2.655 ;
        RECT 1.590 1.535 1.765 1.705 ;
        RECT 1.590 1.705 1.760 2.485 ;
        RECT 1.595 1.195 1.765 1.535 ;
        RECT 1.765 1.195 2.190 1.365 ;
        RECT 1.940 0.335 2.270 0.505 ;
        RECT 2.020 0.505 2.190 1.195 ;
    END
  END Y
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 2.400 3.570 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.400 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.180 1.500 2.580 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.400 1.500 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.400 0.085 ;
      RECT 0.000 3.245 2.400 3.415 ;
      RECT 0.130 0.335 0.460 0.505 ;
      RECT 0.135 2.145 1.330 2.315 ;
      RECT 0.135 2.485 1.115 2.655 ;
      RECT 0.135 2.825 0.810 2.995 ;
      RECT 0.155 0.085 0.325 0.335 ;
      RECT 0.155 0.675 0.385 1.705 ;
      RECT 0.155 2.315 0.810 2.485 ;
      RECT 0.155 2.995 0.805 3.245 ;
      RECT 0.215 1.705 0.385 2.145 ;
      RECT 0.425 2.655 0.810 2.825 ;
      RECT 0.560 0.675 1.840 0.845 ;
      RECT 0.640 0.255 0.810 0.675 ;
      RECT 1.080 0.335 1.765 0.505 ;
      RECT 1.115 2.485 1.330 2.825 ;
      RECT 1.115 2.825 2.265 2.995 ;
      RECT 1.160 2.315 1.330 2.485 ;
      RECT 1.160 2.995 2.190 3.245 ;
      RECT 1.375 0.085 1.765 0.335 ;
      RECT 2.015 2.485 2.245 2.825 ;
  END
END OAI21_X1

MACRO TAP
  CLASS CORE WELLTAP ;
  FOREIGN TAP ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE bract_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.480 3.570 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.480 0.085 ;
      RECT 0.000 3.245 0.480 3.415 ;
      RECT 0.155 0.085 0.325 0.875 ;
      RECT 0.155 2.395 0.325 3.245 ;
  END
END TAP

MACRO FILL1
  CLASS CORE SPACER ;
  FOREIGN FILL1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE bract_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.480 3.570 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.180 1.500 0.660 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.480 1.500 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.480 0.085 ;
      RECT 0.000 3.245 0.480 3.415 ;
  END
END FILL1

MACRO FILL2
  CLASS CORE SPACER ;
  FOREIGN FILL2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE bract_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 0.960 3.570 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.960 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.180 1.500 1.140 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 0.960 1.500 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.960 0.085 ;
      RECT 0.000 3.245 0.960 3.415 ;
  END
END FILL2

MACRO FILL4
  CLASS CORE SPACER ;
  FOREIGN FILL4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE bract_site ;
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.090 1.920 3.570 ;
    END
  END VPWR
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VGND
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.180 1.500 2.100 3.330 ;
    END
  END VPB
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.920 1.500 ;
    END
  END VNB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.920 0.085 ;
      RECT 0.000 3.245 1.920 3.415 ;
  END
END FILL4

END LIBRARY
