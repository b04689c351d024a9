VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE ovis_core
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.460 BY 5.440 ;
END ovis_core
MACRO ovis_csc0_1
  CLASS CORE ;
  FOREIGN ovis_csc0_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ovis_core ;
  PIN C0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.450 2.155 0.620 2.885 ;
    END
  END C0
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.680 2.155 1.850 2.885 ;
    END
  END C1
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.160 2.155 1.330 2.885 ;
    END
  END CIN
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 2.400 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.400 2.300 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 2.300 5.680 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.790 0.710 0.990 3.400 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.300 0.085 ;
      RECT 0.215 0.085 0.385 1.440 ;
      RECT 1.915 0.085 2.085 1.440 ;
      RECT 0.990 3.200 1.605 3.400 ;
      RECT 1.405 3.400 1.605 4.505 ;
      RECT 0.215 3.775 0.385 5.355 ;
      RECT 1.915 3.775 2.085 5.355 ;
      RECT 0.000 5.355 2.300 5.525 ;
  END
END ovis_csc0_1

MACRO ovis_csc0_2
  CLASS CORE ;
  FOREIGN ovis_csc0_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ovis_core ;
  PIN C0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.425 2.290 0.595 3.020 ;
      LAYER met1 ;
        RECT 0.345 2.520 3.315 2.790 ;
    END
  END C0
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.605 2.290 2.255 3.020 ;
    END
  END C1
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.105 1.950 2.735 2.120 ;
    END
  END CIN
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 2.400 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.400 3.680 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 3.680 5.680 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.765 1.610 2.985 1.780 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.680 0.085 ;
      RECT 0.190 0.085 0.360 1.440 ;
      RECT 1.845 0.085 2.015 1.440 ;
      RECT 3.300 0.085 3.470 1.440 ;
      RECT 0.765 0.710 0.935 1.610 ;
      RECT 2.815 0.710 2.985 1.610 ;
      RECT 0.765 1.780 0.935 3.260 ;
      RECT 1.105 2.120 1.275 3.020 ;
      RECT 2.565 2.120 2.735 3.020 ;
      RECT 3.065 2.290 3.235 3.020 ;
      RECT 0.765 3.260 2.495 3.430 ;
      RECT 1.355 3.430 1.525 4.505 ;
      RECT 2.325 3.430 2.495 4.505 ;
      RECT 0.190 3.775 0.360 5.355 ;
      RECT 1.845 3.775 2.015 5.355 ;
      RECT 3.300 3.775 3.470 5.355 ;
      RECT 0.000 5.355 3.680 5.525 ;
  END
END ovis_csc0_2

MACRO ovis_csc0_4
  CLASS CORE ;
  FOREIGN ovis_csc0_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.060 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ovis_core ;
  PIN C0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.405 1.950 3.475 2.120 ;
    END
  END C0
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.385 2.290 1.555 3.020 ;
      LAYER met1 ;
        RECT 1.305 2.520 4.735 2.790 ;
    END
  END C1
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.905 3.260 3.975 3.430 ;
    END
  END CIN
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.060 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.060 2.400 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.400 5.060 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 5.060 5.680 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.655 1.610 4.315 1.780 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.060 0.085 ;
      RECT 0.190 0.085 0.360 1.330 ;
      RECT 1.625 0.085 1.795 1.330 ;
      RECT 3.065 0.085 3.235 1.330 ;
      RECT 4.700 0.085 4.870 1.330 ;
      RECT 0.655 0.600 0.825 1.610 ;
      RECT 2.105 0.600 2.275 1.610 ;
      RECT 3.555 0.600 3.725 1.610 ;
      RECT 4.145 1.780 4.315 4.850 ;
      RECT 0.405 2.120 0.575 3.020 ;
      RECT 1.865 2.120 2.035 3.020 ;
      RECT 3.305 2.120 3.475 3.020 ;
      RECT 0.905 2.290 1.075 3.260 ;
      RECT 2.345 2.290 2.515 3.260 ;
      RECT 2.825 2.290 2.995 3.020 ;
      RECT 3.805 2.290 3.975 3.260 ;
      RECT 4.485 2.290 4.655 3.020 ;
      RECT 0.190 3.760 0.360 5.355 ;
      RECT 1.145 3.760 1.315 4.850 ;
      RECT 1.625 3.760 1.795 5.355 ;
      RECT 2.585 3.760 2.755 4.850 ;
      RECT 3.065 3.760 3.235 5.355 ;
      RECT 4.700 3.760 4.870 5.355 ;
      RECT 0.000 5.355 5.060 5.525 ;
    LAYER met1 ;
      RECT 1.095 3.950 1.365 4.170 ;
      RECT 2.535 3.950 2.805 4.170 ;
      RECT 4.095 3.950 4.365 4.170 ;
      RECT 1.095 4.170 4.365 4.440 ;
      RECT 1.095 4.440 1.365 4.660 ;
      RECT 2.535 4.440 2.805 4.660 ;
      RECT 4.095 4.440 4.365 4.660 ;
  END
END ovis_csc0_4

MACRO ovis_fill_1
  CLASS CORE SPACER ;
  FOREIGN ovis_fill_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.460 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ovis_core ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 0.460 5.680 ;
    END
  END VPWR
END ovis_fill_1

MACRO ovis_tap_1
  CLASS CORE WELLTAP ;
  FOREIGN ovis_tap_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.920 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ovis_core ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 0.920 5.680 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.920 0.085 ;
      RECT 0.375 0.085 0.545 1.165 ;
      RECT 0.375 4.275 0.545 5.355 ;
      RECT 0.000 5.355 0.920 5.525 ;
  END
END ovis_tap_1

MACRO ovis_xgate_1
  CLASS CORE ;
  FOREIGN ovis_xgate_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ovis_core ;
  PIN C0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.450 2.155 0.620 2.885 ;
    END
  END C0
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.680 2.155 1.850 2.885 ;
    END
  END C1
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.160 2.155 1.330 2.885 ;
    END
  END CIN
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 2.400 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.400 2.300 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 2.300 5.680 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.790 0.710 0.990 3.400 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.300 0.085 ;
      RECT 1.915 0.085 2.085 1.440 ;
      RECT 0.215 0.710 0.385 1.440 ;
      RECT 1.420 0.710 1.590 1.440 ;
      RECT 0.990 3.200 1.605 3.400 ;
      RECT 1.405 3.400 1.605 4.505 ;
      RECT 0.215 3.775 0.385 5.355 ;
      RECT 1.915 3.775 2.085 5.355 ;
      RECT 0.000 5.355 2.300 5.525 ;
    LAYER met1 ;
      RECT 0.165 0.720 0.435 0.940 ;
      RECT 1.370 0.720 1.640 0.940 ;
      RECT 0.165 0.940 1.640 1.210 ;
      RECT 0.165 1.210 0.435 1.430 ;
      RECT 1.370 1.210 1.640 1.430 ;
  END
END ovis_xgate_1

MACRO ovis_xgate_2
  CLASS CORE ;
  FOREIGN ovis_xgate_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ovis_core ;
  PIN C0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.425 2.290 0.595 3.020 ;
      LAYER met1 ;
        RECT 0.345 2.520 3.315 2.790 ;
    END
  END C0
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.605 2.290 2.255 3.020 ;
    END
  END C1
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.105 1.950 2.735 2.120 ;
    END
  END CIN
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 2.400 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.400 3.680 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 3.680 5.680 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.765 1.610 2.985 1.780 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.680 0.085 ;
      RECT 1.845 0.085 2.015 1.440 ;
      RECT 0.190 0.710 0.360 1.440 ;
      RECT 0.765 0.710 0.935 1.610 ;
      RECT 1.355 0.710 1.525 1.440 ;
      RECT 2.325 0.710 2.495 1.440 ;
      RECT 2.815 0.710 2.985 1.610 ;
      RECT 3.300 0.710 3.470 1.440 ;
      RECT 0.765 1.780 0.935 3.260 ;
      RECT 1.105 2.120 1.275 3.020 ;
      RECT 2.565 2.120 2.735 3.020 ;
      RECT 3.065 2.290 3.235 3.020 ;
      RECT 0.765 3.260 2.495 3.430 ;
      RECT 1.355 3.430 1.525 4.505 ;
      RECT 2.325 3.430 2.495 4.505 ;
      RECT 0.190 3.775 0.360 5.355 ;
      RECT 1.845 3.775 2.015 5.355 ;
      RECT 3.300 3.775 3.470 5.355 ;
      RECT 0.000 5.355 3.680 5.525 ;
    LAYER met1 ;
      RECT 0.140 0.720 0.410 0.940 ;
      RECT 1.305 0.720 1.575 0.940 ;
      RECT 2.275 0.720 2.545 0.940 ;
      RECT 3.250 0.720 3.520 0.940 ;
      RECT 0.140 0.940 1.575 1.210 ;
      RECT 2.275 0.940 3.520 1.210 ;
      RECT 0.140 1.210 0.410 1.430 ;
      RECT 1.305 1.210 1.575 1.430 ;
      RECT 2.275 1.210 2.545 1.430 ;
      RECT 3.250 1.210 3.520 1.430 ;
  END
END ovis_xgate_2

MACRO ovis_xgate_4
  CLASS CORE ;
  FOREIGN ovis_xgate_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ovis_core ;
  PIN C0
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.010 1.995 3.180 3.045 ;
      LAYER met1 ;
        RECT 0.330 2.165 5.190 2.435 ;
    END
  END C0
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.570 3.260 4.130 3.430 ;
    END
  END C1
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.530 1.995 2.700 3.045 ;
      LAYER met1 ;
        RECT 0.810 2.605 4.690 2.875 ;
    END
  END CIN
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.520 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.520 2.400 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.400 5.520 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 5.520 5.680 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.650 1.610 4.860 1.780 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.520 0.085 ;
      RECT 1.810 0.085 1.980 1.330 ;
      RECT 3.745 0.085 3.915 1.330 ;
      RECT 0.195 0.600 0.365 1.330 ;
      RECT 0.650 0.600 0.820 1.610 ;
      RECT 1.230 0.600 1.400 1.330 ;
      RECT 2.290 0.600 2.460 1.330 ;
      RECT 2.770 0.600 2.940 1.610 ;
      RECT 3.225 0.600 3.395 1.330 ;
      RECT 4.200 0.600 4.370 1.330 ;
      RECT 4.690 0.600 4.860 1.610 ;
      RECT 5.155 0.600 5.325 1.330 ;
      RECT 1.230 1.780 1.400 4.850 ;
      RECT 0.410 1.995 0.580 3.045 ;
      RECT 0.890 1.995 1.060 3.045 ;
      RECT 1.570 1.995 1.740 3.260 ;
      RECT 2.050 1.995 2.220 3.260 ;
      RECT 3.960 1.995 4.130 3.260 ;
      RECT 4.440 1.995 4.610 3.045 ;
      RECT 4.940 1.995 5.110 3.045 ;
      RECT 0.195 3.760 0.365 5.355 ;
      RECT 1.810 3.760 1.980 5.355 ;
      RECT 2.290 3.760 2.460 4.850 ;
      RECT 3.485 3.760 3.655 5.355 ;
      RECT 4.200 3.760 4.370 4.850 ;
      RECT 5.155 3.760 5.325 5.355 ;
      RECT 0.000 5.355 5.520 5.525 ;
    LAYER met1 ;
      RECT 0.145 0.610 0.415 0.830 ;
      RECT 1.180 0.610 1.450 0.830 ;
      RECT 2.240 0.610 2.510 0.830 ;
      RECT 3.175 0.610 3.445 0.830 ;
      RECT 4.150 0.610 4.420 0.830 ;
      RECT 5.105 0.610 5.375 0.830 ;
      RECT 0.145 0.830 1.450 1.100 ;
      RECT 2.240 0.830 3.445 1.100 ;
      RECT 4.150 0.830 5.375 1.100 ;
      RECT 0.145 1.100 0.415 1.320 ;
      RECT 1.180 1.100 1.450 1.320 ;
      RECT 2.240 1.100 2.510 1.320 ;
      RECT 3.175 1.100 3.445 1.320 ;
      RECT 4.150 1.100 4.420 1.320 ;
      RECT 5.105 1.100 5.375 1.320 ;
      RECT 1.180 3.950 1.450 4.170 ;
      RECT 2.240 3.950 2.510 4.170 ;
      RECT 4.150 3.950 4.420 4.170 ;
      RECT 1.180 4.170 4.420 4.440 ;
      RECT 1.180 4.440 1.450 4.660 ;
      RECT 2.240 4.440 2.510 4.660 ;
      RECT 4.150 4.440 4.420 4.660 ;
  END
END ovis_xgate_4

MACRO ovis_xgatec_1
  CLASS CORE ;
  FOREIGN ovis_xgatec_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.300 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ovis_core ;
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.160 2.155 1.330 2.885 ;
    END
  END CI
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.450 2.155 0.620 2.885 ;
    END
  END G
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.680 2.155 1.850 2.885 ;
    END
  END P
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.300 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.300 2.400 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.400 2.300 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 2.300 5.680 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.790 0.710 0.990 3.400 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.300 0.085 ;
      RECT 0.215 0.085 0.385 1.440 ;
      RECT 1.915 0.085 2.085 1.440 ;
      RECT 0.990 3.200 1.605 3.400 ;
      RECT 1.405 3.400 1.605 4.505 ;
      RECT 0.215 3.775 0.385 5.355 ;
      RECT 0.805 3.775 0.975 4.505 ;
      RECT 1.915 3.775 2.085 4.505 ;
      RECT 0.000 5.355 2.300 5.525 ;
    LAYER met1 ;
      RECT 0.755 3.785 1.025 4.005 ;
      RECT 1.865 3.785 2.135 4.005 ;
      RECT 0.755 4.005 2.135 4.275 ;
      RECT 0.755 4.275 1.025 4.495 ;
      RECT 1.865 4.275 2.135 4.495 ;
  END
END ovis_xgatec_1

MACRO ovis_xgatec_2
  CLASS CORE ;
  FOREIGN ovis_xgatec_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ovis_core ;
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.105 1.950 2.735 2.120 ;
    END
  END CI
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.605 2.290 2.255 3.020 ;
    END
  END G
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.425 2.290 0.595 3.020 ;
      LAYER met1 ;
        RECT 0.345 2.520 3.315 2.790 ;
    END
  END P
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 3.680 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 3.680 2.400 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.400 3.680 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 3.680 5.680 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.765 3.260 2.985 3.430 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.680 0.085 ;
      RECT 0.190 0.085 0.360 1.440 ;
      RECT 1.845 0.085 2.015 1.440 ;
      RECT 3.300 0.085 3.470 1.440 ;
      RECT 1.355 0.710 1.525 1.610 ;
      RECT 2.325 0.710 2.495 1.610 ;
      RECT 0.765 1.610 2.495 1.780 ;
      RECT 0.765 1.780 0.935 3.260 ;
      RECT 1.105 2.120 1.275 3.020 ;
      RECT 2.565 2.120 2.735 3.020 ;
      RECT 3.065 2.290 3.235 3.020 ;
      RECT 0.765 3.430 0.935 4.505 ;
      RECT 2.815 3.430 2.985 4.505 ;
      RECT 0.190 3.775 0.360 4.505 ;
      RECT 1.355 3.775 1.525 4.505 ;
      RECT 1.845 3.775 2.015 5.355 ;
      RECT 2.325 3.775 2.495 4.505 ;
      RECT 3.300 3.775 3.470 4.505 ;
      RECT 0.000 5.355 3.680 5.525 ;
    LAYER met1 ;
      RECT 0.140 3.785 0.410 4.005 ;
      RECT 1.305 3.785 1.575 4.005 ;
      RECT 2.275 3.785 2.545 4.005 ;
      RECT 3.250 3.785 3.520 4.005 ;
      RECT 0.140 4.005 1.575 4.275 ;
      RECT 2.275 4.005 3.520 4.275 ;
      RECT 0.140 4.275 0.410 4.495 ;
      RECT 1.305 4.275 1.575 4.495 ;
      RECT 2.275 4.275 2.545 4.495 ;
      RECT 3.250 4.275 3.520 4.495 ;
  END
END ovis_xgatec_2

MACRO ovis_xgatec_4
  CLASS CORE ;
  FOREIGN ovis_xgatec_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 5.520 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ovis_core ;
  PIN CI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.530 1.610 5.090 1.780 ;
    END
  END CI
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.510 2.920 4.090 3.090 ;
    END
  END G
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.030 2.020 1.200 2.750 ;
      LAYER met1 ;
        RECT 0.950 2.250 4.670 2.520 ;
    END
  END P
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.520 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.520 2.400 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.400 5.520 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 5.520 5.680 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.190 3.260 4.840 3.430 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 5.520 0.085 ;
      RECT 1.270 0.085 1.440 1.330 ;
      RECT 2.230 0.085 2.400 1.330 ;
      RECT 4.170 0.085 4.340 1.330 ;
      RECT 0.190 0.600 0.360 3.260 ;
      RECT 1.750 0.600 1.920 1.330 ;
      RECT 3.445 0.600 3.615 1.330 ;
      RECT 5.155 0.600 5.325 1.330 ;
      RECT 0.530 1.780 0.700 2.750 ;
      RECT 2.970 1.780 3.140 2.750 ;
      RECT 4.920 1.780 5.090 2.750 ;
      RECT 1.510 2.020 1.680 2.920 ;
      RECT 1.990 2.020 2.160 2.920 ;
      RECT 2.470 2.020 2.640 2.750 ;
      RECT 3.920 2.020 4.090 2.920 ;
      RECT 4.420 2.020 4.590 2.750 ;
      RECT 0.780 3.430 0.950 4.850 ;
      RECT 2.720 3.430 2.890 4.850 ;
      RECT 4.670 3.430 4.840 4.850 ;
      RECT 0.190 3.760 0.360 4.850 ;
      RECT 1.270 3.760 1.440 4.850 ;
      RECT 1.750 3.760 1.920 5.355 ;
      RECT 2.230 3.760 2.400 4.850 ;
      RECT 3.185 3.760 3.355 4.850 ;
      RECT 3.705 3.760 3.875 5.355 ;
      RECT 4.170 3.760 4.340 4.850 ;
      RECT 5.155 3.760 5.325 4.850 ;
      RECT 0.000 5.355 5.520 5.525 ;
    LAYER met1 ;
      RECT 0.140 0.610 0.410 0.830 ;
      RECT 1.700 0.610 1.970 0.830 ;
      RECT 3.395 0.610 3.665 0.830 ;
      RECT 5.105 0.610 5.375 0.830 ;
      RECT 0.140 0.830 5.375 1.100 ;
      RECT 0.140 1.100 0.410 1.320 ;
      RECT 1.700 1.100 1.970 1.320 ;
      RECT 3.395 1.100 3.665 1.320 ;
      RECT 5.105 1.100 5.375 1.320 ;
      RECT 0.140 3.950 0.410 4.170 ;
      RECT 1.220 3.950 1.490 4.170 ;
      RECT 2.180 3.950 2.450 4.170 ;
      RECT 3.135 3.950 3.405 4.170 ;
      RECT 4.120 3.950 4.390 4.170 ;
      RECT 5.105 3.950 5.375 4.170 ;
      RECT 0.140 4.170 1.490 4.440 ;
      RECT 2.180 4.170 3.405 4.440 ;
      RECT 4.120 4.170 5.375 4.440 ;
      RECT 0.140 4.440 0.410 4.660 ;
      RECT 1.220 4.440 1.490 4.660 ;
      RECT 2.180 4.440 2.450 4.660 ;
      RECT 3.135 4.440 3.405 4.660 ;
      RECT 4.120 4.440 4.390 4.660 ;
      RECT 5.105 4.440 5.375 4.660 ;
  END
END ovis_xgatec_4

END LIBRARY
