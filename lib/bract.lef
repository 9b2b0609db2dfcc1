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
        RECT 0.155 1.115 0.325 1.445 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.525 2.485 0.855 2.655 ;
        RECT 0.530 0.335 0.860 0.505 ;
        RECT 0.605 2.065 0.805 2.315 ;
        RECT 0.605 2.315 0.775 2.485 ;
        RECT 0.605 2.655 0.775 3.075 ;
        RECT 0.610 0.255 0.780 0.335 ;
        RECT 0.610 0.505 0.780 1.195 ;
        RECT 0.610 1.195 0.805 1.365 ;
        RECT 0.635 1.365 0.805 2.065 ;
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
      RECT 0.100 0.675 0.180 0.845 ;
      RECT 0.180 0.085 0.350 0.925 ;
      RECT 0.185 2.065 0.355 3.245 ;
      RECT 0.350 0.675 0.430 0.845 ;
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
        RECT 0.980 1.535 1.310 1.705 ;
        RECT 1.060 1.195 1.285 1.535 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.455 0.325 1.785 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.530 1.195 0.805 1.365 ;
        RECT 0.530 1.365 0.700 1.535 ;
        RECT 0.530 1.535 0.805 1.705 ;
        RECT 0.555 2.145 0.885 2.315 ;
        RECT 0.635 0.675 1.060 0.845 ;
        RECT 0.635 0.845 0.805 1.195 ;
        RECT 0.635 1.705 0.805 2.145 ;
        RECT 0.635 2.315 0.805 3.075 ;
        RECT 0.980 0.335 1.310 0.505 ;
        RECT 1.060 0.505 1.230 0.925 ;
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
      RECT 0.135 2.485 0.465 2.655 ;
      RECT 0.135 2.825 0.465 2.995 ;
      RECT 0.155 2.995 0.385 3.245 ;
      RECT 0.210 0.085 0.380 0.925 ;
      RECT 0.215 2.065 0.385 2.485 ;
      RECT 1.055 2.065 1.225 3.245 ;
  END
END NAND2_X1

MACRO AOI21_X1
  CLASS CORE ;
  FOREIGN AOI21_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE bract_site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.885 1.115 1.055 1.445 ;
        RECT 1.055 1.115 1.285 1.365 ;
        RECT 1.115 0.675 1.285 1.115 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.460 1.195 1.790 1.365 ;
        RECT 1.595 1.365 1.765 1.705 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.195 0.325 1.785 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.130 2.145 0.695 2.315 ;
        RECT 0.525 0.675 0.900 0.845 ;
        RECT 0.525 0.845 0.695 2.145 ;
        RECT 0.635 0.335 0.805 0.675 ;
    END
  END Y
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
      RECT 0.125 0.335 0.455 0.505 ;
      RECT 0.130 2.825 0.460 2.995 ;
      RECT 0.205 0.085 0.375 0.335 ;
      RECT 0.210 2.745 0.380 2.825 ;
      RECT 0.210 2.995 0.380 3.075 ;
      RECT 0.570 2.485 1.285 2.655 ;
      RECT 0.650 2.825 1.355 2.995 ;
      RECT 0.650 2.995 0.820 3.245 ;
      RECT 0.885 2.145 1.535 2.315 ;
      RECT 0.885 2.315 1.285 2.485 ;
      RECT 1.115 2.995 1.285 3.245 ;
      RECT 1.455 2.485 1.785 2.655 ;
      RECT 1.460 0.335 1.790 0.505 ;
      RECT 1.460 0.675 1.790 0.845 ;
      RECT 1.535 2.065 1.705 2.485 ;
      RECT 1.535 2.655 1.705 3.075 ;
      RECT 1.540 0.085 1.710 0.335 ;
      RECT 1.540 0.505 1.710 0.675 ;
      RECT 1.540 0.845 1.710 0.925 ;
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
        RECT 1.070 1.535 1.840 1.705 ;
        RECT 1.070 1.705 1.285 2.145 ;
        RECT 1.070 2.145 1.590 2.315 ;
        RECT 1.115 2.315 1.285 2.485 ;
        RECT 1.115 2.485 1.595 2.655 ;
        RECT 1.590 2.145 1.760 2.485 ;
        RECT 1.595 2.485 1.765 2.995 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.990 1.195 2.075 1.365 ;
        RECT 2.075 1.195 2.245 1.705 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.130 1.535 0.460 1.705 ;
        RECT 0.155 1.705 0.380 2.315 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.130 0.675 0.460 0.845 ;
        RECT 0.210 0.845 0.380 1.365 ;
        RECT 0.380 1.195 0.805 1.365 ;
        RECT 0.635 1.365 0.805 1.535 ;
        RECT 0.635 1.535 0.810 1.705 ;
        RECT 0.640 1.705 0.810 3.075 ;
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
      RECT 0.135 2.485 0.465 2.655 ;
      RECT 0.135 2.825 0.465 2.995 ;
      RECT 0.155 0.085 0.380 0.505 ;
      RECT 0.210 2.995 0.385 3.075 ;
      RECT 0.210 3.075 0.380 3.245 ;
      RECT 0.215 2.655 0.385 2.825 ;
      RECT 0.640 0.595 0.810 0.675 ;
      RECT 0.640 0.675 1.590 0.845 ;
      RECT 0.640 0.845 0.810 0.925 ;
      RECT 0.990 0.335 1.320 0.505 ;
      RECT 1.070 0.085 1.240 0.335 ;
      RECT 1.070 2.825 1.285 3.245 ;
      RECT 1.510 0.335 1.840 0.505 ;
      RECT 1.590 0.255 1.760 0.335 ;
      RECT 1.590 0.505 1.760 0.925 ;
      RECT 1.935 2.145 2.265 2.315 ;
      RECT 1.935 2.485 2.265 2.655 ;
      RECT 1.935 2.825 2.265 2.995 ;
      RECT 2.015 2.315 2.245 2.485 ;
      RECT 2.015 2.995 2.185 3.245 ;
      RECT 2.020 0.085 2.190 0.925 ;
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
