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
        RECT 0.635 1.115 0.805 1.445 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.100 0.675 0.430 0.845 ;
        RECT 0.105 2.485 0.435 2.655 ;
        RECT 0.155 1.195 0.350 1.365 ;
        RECT 0.155 1.365 0.325 2.065 ;
        RECT 0.155 2.065 0.355 2.315 ;
        RECT 0.180 0.255 0.350 0.675 ;
        RECT 0.180 0.845 0.350 1.195 ;
        RECT 0.185 2.315 0.355 2.485 ;
        RECT 0.185 2.655 0.355 3.075 ;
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
      RECT 0.525 2.145 0.855 2.315 ;
      RECT 0.525 2.825 0.855 2.995 ;
      RECT 0.530 0.335 0.860 0.505 ;
      RECT 0.605 2.315 0.775 2.825 ;
      RECT 0.605 2.995 0.775 3.245 ;
      RECT 0.610 0.085 0.780 0.335 ;
      RECT 0.610 0.505 0.780 0.925 ;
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
        RECT 0.155 1.115 0.325 1.445 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.195 1.285 1.785 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.130 0.335 0.460 0.505 ;
        RECT 0.130 0.675 0.635 0.845 ;
        RECT 0.210 0.505 0.380 0.675 ;
        RECT 0.555 2.145 0.885 2.315 ;
        RECT 0.635 0.335 0.805 2.145 ;
        RECT 0.635 2.315 0.805 3.075 ;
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
      RECT 0.210 2.995 0.380 3.245 ;
      RECT 0.215 2.065 0.385 2.485 ;
      RECT 0.215 2.655 0.385 2.825 ;
      RECT 0.975 2.485 1.305 2.655 ;
      RECT 0.975 2.825 1.305 2.995 ;
      RECT 0.980 0.335 1.310 0.505 ;
      RECT 0.980 0.675 1.310 0.845 ;
      RECT 1.055 2.065 1.225 2.485 ;
      RECT 1.055 2.655 1.225 2.825 ;
      RECT 1.055 2.995 1.225 3.245 ;
      RECT 1.060 0.085 1.230 0.335 ;
      RECT 1.060 0.505 1.230 0.675 ;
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
        RECT 0.635 0.335 0.920 0.845 ;
        RECT 0.640 0.845 0.810 1.115 ;
        RECT 0.640 1.115 0.860 1.365 ;
        RECT 0.860 1.115 1.030 1.445 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.130 1.195 0.460 1.365 ;
        RECT 0.155 0.675 0.325 1.195 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.595 1.115 1.765 1.705 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.090 0.595 1.260 0.925 ;
        RECT 1.220 0.925 1.390 2.145 ;
        RECT 1.220 2.145 1.785 2.315 ;
        RECT 1.260 0.675 1.390 0.925 ;
        RECT 1.595 2.315 1.765 2.655 ;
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
      RECT 0.130 2.145 0.860 2.315 ;
      RECT 0.130 2.485 0.460 2.655 ;
      RECT 0.205 0.085 0.375 0.335 ;
      RECT 0.210 2.315 0.380 2.485 ;
      RECT 0.210 2.655 0.380 3.075 ;
      RECT 0.560 2.825 0.890 2.995 ;
      RECT 0.635 2.995 0.805 3.245 ;
      RECT 0.860 2.145 1.030 2.485 ;
      RECT 0.860 2.485 1.340 2.655 ;
      RECT 1.455 2.825 1.785 2.995 ;
      RECT 1.460 0.335 1.790 0.505 ;
      RECT 1.595 0.085 1.765 0.335 ;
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
        RECT 0.555 1.195 0.885 1.365 ;
        RECT 0.635 1.365 0.805 1.705 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.115 1.455 1.285 1.785 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.595 1.455 1.765 1.785 ;
    END
  END B1
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.250 2.145 2.245 2.315 ;
        RECT 1.250 2.485 1.580 2.655 ;
        RECT 1.330 2.315 1.500 2.485 ;
        RECT 1.330 2.655 1.500 3.075 ;
        RECT 1.680 0.335 2.010 0.505 ;
        RECT 1.760 0.505 1.930 0.925 ;
        RECT 1.930 0.675 2.245 0.925 ;
        RECT 2.075 0.925 2.245 2.145 ;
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
      RECT 0.395 2.485 0.725 2.655 ;
      RECT 0.395 2.825 0.725 2.995 ;
      RECT 0.470 0.595 0.640 0.675 ;
      RECT 0.470 0.675 1.330 0.845 ;
      RECT 0.470 0.845 0.640 0.925 ;
      RECT 0.470 2.995 0.640 3.245 ;
      RECT 0.475 2.065 0.645 2.485 ;
      RECT 0.475 2.655 0.645 2.825 ;
      RECT 0.820 0.335 1.150 0.505 ;
      RECT 0.900 0.085 1.070 0.335 ;
      RECT 1.330 0.595 1.500 0.925 ;
      RECT 1.675 2.825 2.005 2.995 ;
      RECT 1.755 2.995 1.925 3.245 ;
  END
END OAI21_X1

MACRO INV_X2
  CLASS CORE ;
  FOREIGN INV_X2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE bract_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.125 1.195 0.455 1.365 ;
        RECT 0.155 1.365 0.325 1.705 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.255 0.805 3.075 ;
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
      RECT 0.125 0.335 0.455 0.505 ;
      RECT 0.125 0.675 0.455 0.845 ;
      RECT 0.130 2.145 0.460 2.315 ;
      RECT 0.130 2.485 0.460 2.655 ;
      RECT 0.130 2.825 0.460 2.995 ;
      RECT 0.205 0.255 0.380 0.335 ;
      RECT 0.205 0.505 0.375 0.675 ;
      RECT 0.210 0.085 0.380 0.255 ;
      RECT 0.210 2.315 0.380 2.485 ;
      RECT 0.210 2.655 0.380 2.825 ;
      RECT 0.210 2.995 0.380 3.245 ;
      RECT 0.980 2.145 1.310 2.315 ;
      RECT 0.980 2.485 1.310 2.655 ;
      RECT 0.980 2.825 1.310 2.995 ;
      RECT 0.985 0.675 1.315 0.845 ;
      RECT 1.060 2.315 1.230 2.485 ;
      RECT 1.060 2.655 1.230 2.825 ;
      RECT 1.065 0.085 1.235 0.675 ;
      RECT 1.065 2.995 1.235 3.245 ;
  END
END INV_X2

MACRO INV_X4
  CLASS CORE ;
  FOREIGN INV_X4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE bract_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.820 1.535 1.970 1.705 ;
        RECT 1.970 1.535 2.245 2.315 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.195 0.635 2.145 ;
        RECT 0.155 2.145 1.115 2.315 ;
        RECT 0.175 0.675 1.765 0.845 ;
        RECT 0.255 0.255 0.425 0.675 ;
        RECT 0.255 0.845 0.425 1.195 ;
        RECT 0.635 0.845 0.640 2.145 ;
        RECT 0.640 0.845 0.855 1.365 ;
        RECT 1.115 0.845 1.765 1.195 ;
        RECT 1.115 1.195 1.970 1.365 ;
        RECT 1.115 2.145 1.285 2.485 ;
        RECT 1.115 2.485 1.545 2.655 ;
        RECT 1.465 2.145 1.795 2.315 ;
        RECT 1.545 2.315 1.715 2.735 ;
        RECT 1.970 0.675 2.145 1.365 ;
        RECT 1.975 0.595 2.145 0.675 ;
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
      RECT 0.180 2.485 0.640 2.655 ;
      RECT 0.180 2.825 0.470 2.995 ;
      RECT 0.260 2.655 0.640 2.825 ;
      RECT 0.470 2.825 0.640 3.245 ;
      RECT 0.605 0.335 1.795 0.505 ;
      RECT 1.035 2.825 1.365 2.995 ;
      RECT 1.115 2.995 1.285 3.245 ;
      RECT 1.225 0.085 1.610 0.335 ;
      RECT 1.890 2.485 2.220 2.655 ;
      RECT 1.890 2.825 2.220 2.995 ;
      RECT 1.970 2.655 2.140 2.825 ;
      RECT 1.970 2.995 2.140 3.245 ;
  END
END INV_X4

MACRO BUF_X1
  CLASS CORE ;
  FOREIGN BUF_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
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
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.480 2.145 1.560 2.315 ;
        RECT 1.480 2.825 1.595 2.995 ;
        RECT 1.485 0.335 1.815 0.505 ;
        RECT 1.560 1.195 1.595 2.825 ;
        RECT 1.565 0.505 1.735 0.675 ;
        RECT 1.565 0.675 1.765 0.925 ;
        RECT 1.595 0.925 1.765 1.365 ;
        RECT 1.595 1.365 1.730 2.825 ;
        RECT 1.595 2.825 1.810 2.995 ;
        RECT 1.730 2.145 1.810 2.315 ;
    END
  END X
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
      RECT 0.105 0.335 0.435 0.505 ;
      RECT 0.155 0.085 0.325 0.335 ;
      RECT 0.155 0.505 0.355 0.845 ;
      RECT 0.185 2.825 0.360 3.075 ;
      RECT 0.185 3.075 0.355 3.245 ;
      RECT 0.190 2.745 0.360 2.825 ;
      RECT 0.505 1.195 1.310 1.535 ;
      RECT 0.505 1.535 1.365 1.705 ;
      RECT 0.530 2.825 0.860 2.995 ;
      RECT 0.610 1.705 0.805 2.315 ;
      RECT 0.610 2.315 0.780 2.825 ;
      RECT 0.615 0.255 0.785 1.195 ;
      RECT 1.055 0.675 1.385 0.845 ;
      RECT 1.060 2.485 1.390 2.655 ;
      RECT 1.135 0.085 1.305 0.675 ;
      RECT 1.140 2.065 1.310 2.485 ;
      RECT 1.140 2.655 1.310 3.245 ;
  END
END BUF_X1

MACRO NOR2_X1
  CLASS CORE ;
  FOREIGN NOR2_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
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
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.980 1.195 1.310 1.365 ;
        RECT 1.115 1.365 1.285 1.705 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.255 0.805 1.535 ;
        RECT 0.635 1.535 0.915 1.705 ;
        RECT 0.745 1.705 0.915 2.065 ;
        RECT 0.745 2.065 1.230 2.315 ;
        RECT 0.980 2.485 1.310 2.655 ;
        RECT 0.980 2.825 1.310 2.995 ;
        RECT 1.060 2.315 1.230 2.485 ;
        RECT 1.060 2.655 1.230 2.825 ;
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
      RECT 0.125 0.335 0.455 0.505 ;
      RECT 0.125 0.675 0.455 0.845 ;
      RECT 0.130 2.145 0.380 2.315 ;
      RECT 0.130 2.485 0.210 2.655 ;
      RECT 0.130 2.825 0.590 2.995 ;
      RECT 0.205 0.255 0.380 0.335 ;
      RECT 0.205 0.505 0.375 0.675 ;
      RECT 0.210 0.085 0.380 0.255 ;
      RECT 0.210 2.315 0.380 2.825 ;
      RECT 0.380 2.145 0.485 2.655 ;
      RECT 0.420 2.995 0.590 3.245 ;
      RECT 0.985 0.335 1.315 0.505 ;
      RECT 0.985 0.675 1.315 0.845 ;
      RECT 1.065 0.085 1.235 0.335 ;
      RECT 1.065 0.505 1.235 0.675 ;
  END
END NOR2_X1

MACRO AND2_X1
  CLASS CORE ;
  FOREIGN AND2_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE bract_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.195 0.325 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.985 1.535 1.315 1.705 ;
        RECT 1.065 1.705 1.235 2.145 ;
        RECT 1.065 2.145 1.285 2.655 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.510 2.485 1.840 2.655 ;
        RECT 1.590 2.065 1.765 2.315 ;
        RECT 1.590 2.315 1.760 2.485 ;
        RECT 1.590 2.655 1.760 3.075 ;
        RECT 1.595 1.535 1.765 2.065 ;
        RECT 1.765 1.535 2.185 1.705 ;
        RECT 2.015 0.255 2.185 1.535 ;
    END
  END X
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
      RECT 0.135 0.335 0.700 0.505 ;
      RECT 0.140 2.825 0.470 2.995 ;
      RECT 0.215 2.995 0.385 3.245 ;
      RECT 0.220 0.505 0.700 0.845 ;
      RECT 0.530 0.845 0.700 2.145 ;
      RECT 0.530 2.145 0.810 2.315 ;
      RECT 0.640 2.315 0.810 3.075 ;
      RECT 0.700 0.675 1.285 1.195 ;
      RECT 0.700 1.195 0.810 1.705 ;
      RECT 0.810 1.195 1.835 1.365 ;
      RECT 0.980 2.825 1.310 2.995 ;
      RECT 0.985 0.335 1.315 0.505 ;
      RECT 1.060 2.995 1.230 3.245 ;
      RECT 1.065 0.085 1.235 0.335 ;
      RECT 1.505 0.335 1.835 0.505 ;
      RECT 1.505 0.675 1.835 0.845 ;
      RECT 1.585 0.085 1.755 0.335 ;
      RECT 1.585 0.505 1.755 0.675 ;
      RECT 1.930 2.825 2.260 2.995 ;
      RECT 2.010 2.065 2.180 2.395 ;
      RECT 2.075 2.995 2.245 3.245 ;
  END
END AND2_X1

MACRO NAND3_X1
  CLASS CORE ;
  FOREIGN NAND3_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE bract_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.455 0.325 1.785 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.875 1.115 1.155 1.365 ;
        RECT 0.875 1.365 1.045 1.445 ;
        RECT 0.985 0.335 1.285 0.845 ;
        RECT 0.985 0.845 1.155 1.115 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.595 1.455 1.765 1.785 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.130 0.335 0.460 0.505 ;
        RECT 0.130 0.675 0.700 0.845 ;
        RECT 0.135 2.485 0.465 2.655 ;
        RECT 0.155 0.505 0.380 0.675 ;
        RECT 0.215 2.065 0.700 2.145 ;
        RECT 0.215 2.145 1.095 2.315 ;
        RECT 0.215 2.315 0.385 2.485 ;
        RECT 0.215 2.655 0.385 3.075 ;
        RECT 0.530 0.845 0.700 2.065 ;
        RECT 1.015 2.485 1.345 2.655 ;
        RECT 1.095 2.065 1.265 2.485 ;
        RECT 1.095 2.655 1.265 3.075 ;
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
      RECT 0.570 2.825 0.900 2.995 ;
      RECT 0.635 2.995 0.805 3.245 ;
      RECT 1.450 2.145 1.780 2.315 ;
      RECT 1.450 2.825 1.780 2.995 ;
      RECT 1.455 0.675 1.785 0.845 ;
      RECT 1.535 0.085 1.705 0.675 ;
      RECT 1.595 2.995 1.765 3.245 ;
  END
END NAND3_X1

MACRO NOR3_X1
  CLASS CORE ;
  FOREIGN NOR3_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE bract_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.195 0.590 1.705 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 2.145 0.930 2.315 ;
        RECT 0.635 2.315 0.805 2.655 ;
        RECT 0.760 1.535 1.045 1.785 ;
        RECT 0.760 1.785 0.930 2.145 ;
        RECT 0.875 1.455 1.045 1.535 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.595 1.115 1.765 1.445 ;
    END
  END C
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.645 0.595 0.815 0.675 ;
        RECT 0.645 0.675 1.540 0.845 ;
        RECT 0.645 0.845 0.815 0.925 ;
        RECT 1.220 0.845 1.710 0.925 ;
        RECT 1.220 0.925 1.390 2.145 ;
        RECT 1.220 2.145 1.785 2.315 ;
        RECT 1.455 2.485 1.785 2.655 ;
        RECT 1.455 2.825 1.785 2.995 ;
        RECT 1.535 2.315 1.765 2.485 ;
        RECT 1.535 2.655 1.705 2.825 ;
        RECT 1.540 0.595 1.710 0.845 ;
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
      RECT 0.125 0.675 0.455 0.845 ;
      RECT 0.130 2.145 0.460 2.315 ;
      RECT 0.130 2.485 0.460 2.655 ;
      RECT 0.205 0.085 0.375 0.335 ;
      RECT 0.205 0.505 0.380 0.675 ;
      RECT 0.210 2.315 0.380 2.485 ;
      RECT 0.210 2.655 0.380 3.245 ;
      RECT 1.020 0.335 1.350 0.505 ;
      RECT 1.100 0.085 1.270 0.335 ;
  END
END NOR3_X1

MACRO OR2_X1
  CLASS CORE ;
  FOREIGN OR2_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE bract_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.130 1.535 0.460 1.705 ;
        RECT 0.155 0.675 0.380 1.365 ;
        RECT 0.210 1.365 0.380 1.535 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.985 1.195 1.315 1.365 ;
        RECT 1.070 0.675 1.285 1.195 ;
    END
  END B
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.355 1.535 1.765 2.145 ;
        RECT 1.355 2.145 1.845 2.315 ;
        RECT 1.510 0.335 1.840 0.505 ;
        RECT 1.510 0.675 1.840 0.845 ;
        RECT 1.590 0.505 1.765 0.675 ;
        RECT 1.590 0.845 1.760 1.535 ;
    END
  END X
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
      RECT 0.135 2.825 0.465 2.995 ;
      RECT 0.155 2.995 0.325 3.245 ;
      RECT 0.210 0.085 0.380 0.335 ;
      RECT 0.210 2.145 0.385 2.825 ;
      RECT 0.635 1.195 0.810 1.365 ;
      RECT 0.635 1.365 0.805 1.705 ;
      RECT 0.640 0.255 0.810 1.195 ;
      RECT 0.745 2.485 2.020 2.655 ;
      RECT 0.745 2.655 1.285 2.825 ;
      RECT 0.745 2.825 1.315 2.995 ;
      RECT 0.805 1.535 1.130 1.705 ;
      RECT 0.855 1.705 1.130 2.485 ;
      RECT 0.990 0.335 1.320 0.505 ;
      RECT 1.115 0.085 1.285 0.335 ;
      RECT 1.590 2.655 1.765 2.995 ;
      RECT 1.935 2.825 2.265 2.995 ;
      RECT 2.020 0.085 2.190 0.925 ;
      RECT 2.020 2.145 2.075 2.655 ;
      RECT 2.020 2.995 2.190 3.245 ;
      RECT 2.075 1.455 2.190 2.655 ;
      RECT 2.190 1.455 2.245 2.315 ;
  END
END OR2_X1

MACRO AOI22_X1
  CLASS CORE ;
  FOREIGN AOI22_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE bract_site ;
  PIN A1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.535 1.120 1.705 ;
        RECT 0.635 1.705 0.805 2.315 ;
    END
  END A1
  PIN A2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.115 0.325 1.705 ;
    END
  END A2
  PIN B1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.335 0.805 1.195 ;
        RECT 0.635 1.195 1.360 1.365 ;
        RECT 1.115 0.675 1.410 1.115 ;
        RECT 1.115 1.115 1.530 1.195 ;
        RECT 1.360 1.195 1.530 1.445 ;
    END
  END B1
  PIN B2
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.075 1.115 2.245 1.705 ;
    END
  END B2
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.035 0.335 1.770 0.505 ;
        RECT 1.595 0.505 1.770 0.675 ;
        RECT 1.595 0.675 1.890 0.845 ;
        RECT 1.600 2.065 1.770 2.395 ;
        RECT 1.720 0.845 1.890 2.065 ;
        RECT 1.770 2.065 1.890 2.315 ;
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
      RECT 0.095 0.335 0.425 0.505 ;
      RECT 0.095 0.675 0.425 0.845 ;
      RECT 0.100 2.145 0.430 2.315 ;
      RECT 0.100 2.485 1.115 2.655 ;
      RECT 0.175 0.085 0.345 0.335 ;
      RECT 0.175 0.505 0.345 0.675 ;
      RECT 0.180 2.315 0.350 2.485 ;
      RECT 0.550 2.825 0.920 2.995 ;
      RECT 0.750 2.995 0.920 3.245 ;
      RECT 1.035 2.145 1.410 2.315 ;
      RECT 1.115 2.315 1.410 2.825 ;
      RECT 1.115 2.825 2.050 2.995 ;
      RECT 1.970 2.485 2.300 2.655 ;
      RECT 1.975 0.335 2.305 0.505 ;
      RECT 2.050 2.655 2.220 3.075 ;
      RECT 2.075 0.085 2.245 0.335 ;
      RECT 2.220 2.825 2.300 2.995 ;
  END
END AOI22_X1

MACRO NAND4_X1
  CLASS CORE ;
  FOREIGN NAND4_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.400 BY 3.330 ;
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
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.870 0.675 1.285 0.845 ;
        RECT 0.870 0.845 1.040 1.445 ;
        RECT 0.990 0.335 1.285 0.675 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.275 1.195 1.765 1.365 ;
        RECT 1.475 0.335 1.765 1.195 ;
    END
  END C
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.865 1.535 2.220 1.705 ;
        RECT 2.050 1.195 2.245 1.365 ;
        RECT 2.050 1.365 2.220 1.535 ;
        RECT 2.075 0.675 2.245 1.195 ;
    END
  END D
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.095 0.335 0.680 0.505 ;
        RECT 0.095 0.675 0.680 0.845 ;
        RECT 0.175 0.505 0.680 0.675 ;
        RECT 0.510 0.845 0.680 2.145 ;
        RECT 0.510 2.145 1.475 2.315 ;
        RECT 0.550 2.825 0.920 2.995 ;
        RECT 0.630 2.315 0.920 2.825 ;
        RECT 1.235 1.535 1.645 2.145 ;
        RECT 1.475 2.145 1.765 2.485 ;
        RECT 1.475 2.485 1.890 2.995 ;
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
      RECT 0.100 2.485 0.430 2.655 ;
      RECT 0.155 2.825 0.350 3.075 ;
      RECT 0.155 3.075 0.325 3.245 ;
      RECT 0.180 2.655 0.350 2.825 ;
      RECT 1.110 2.745 1.280 2.825 ;
      RECT 1.110 2.825 1.285 3.075 ;
      RECT 1.115 3.075 1.285 3.245 ;
      RECT 1.970 2.145 2.300 2.315 ;
      RECT 1.975 0.335 2.305 0.505 ;
      RECT 2.055 0.085 2.225 0.335 ;
      RECT 2.075 2.315 2.245 3.245 ;
  END
END NAND4_X1

MACRO TIEHI_X1
  CLASS CORE ;
  FOREIGN TIEHI_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE bract_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.105 2.145 0.435 2.315 ;
        RECT 0.105 2.485 0.435 2.655 ;
        RECT 0.105 2.825 0.435 2.995 ;
        RECT 0.155 2.315 0.355 2.485 ;
        RECT 0.185 2.655 0.355 2.825 ;
    END
  END HI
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
      RECT 0.100 0.335 0.430 0.505 ;
      RECT 0.180 0.085 0.350 0.335 ;
      RECT 0.180 0.505 0.350 0.925 ;
      RECT 0.530 0.675 0.860 0.845 ;
      RECT 0.605 2.065 0.775 3.245 ;
      RECT 0.610 0.255 0.780 0.675 ;
      RECT 0.610 0.845 0.780 1.445 ;
  END
END TIEHI_X1

MACRO TIELO_X1
  CLASS CORE ;
  FOREIGN TIELO_X1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE bract_site ;
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.100 0.335 0.430 0.505 ;
        RECT 0.100 0.675 0.430 0.845 ;
        RECT 0.155 0.505 0.350 0.675 ;
    END
  END LO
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
      RECT 0.185 2.745 0.355 3.245 ;
      RECT 0.420 1.535 0.775 1.705 ;
      RECT 0.605 1.705 0.775 3.075 ;
      RECT 0.610 0.085 0.780 0.925 ;
  END
END TIELO_X1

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

END LIBRARY
