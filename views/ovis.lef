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
        RECT 0.410 2.155 0.610 2.885 ;
    END
  END C0
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.670 2.155 1.870 2.885 ;
    END
  END C1
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.150 2.155 1.350 2.885 ;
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
        RECT 0.780 0.710 0.980 3.400 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.100 2.300 0.100 ;
      RECT 0.175 0.100 0.375 1.440 ;
      RECT 1.905 0.100 2.105 1.440 ;
      RECT 0.980 3.200 1.610 3.400 ;
      RECT 1.410 3.400 1.610 4.505 ;
      RECT 0.175 3.775 0.375 5.340 ;
      RECT 1.905 3.775 2.105 5.340 ;
      RECT 0.000 5.340 2.300 5.540 ;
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
        RECT 0.410 2.290 1.080 3.020 ;
    END
  END C0
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.120 2.290 2.770 3.020 ;
    END
  END C1
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.620 1.950 3.270 2.120 ;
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
        RECT 0.195 1.610 3.485 1.780 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.100 3.680 0.100 ;
      RECT 0.645 0.100 0.845 1.440 ;
      RECT 2.345 0.100 2.545 1.440 ;
      RECT 0.180 0.710 0.380 1.440 ;
      RECT 1.250 0.710 1.450 1.440 ;
      RECT 3.300 0.710 3.500 1.440 ;
      RECT 0.195 1.440 0.365 1.610 ;
      RECT 1.265 1.440 1.435 1.610 ;
      RECT 3.315 1.440 3.485 1.610 ;
      RECT 1.265 1.780 1.435 3.260 ;
      RECT 1.620 2.120 1.790 2.290 ;
      RECT 3.100 2.120 3.270 2.290 ;
      RECT 0.395 2.290 0.410 3.020 ;
      RECT 1.080 2.290 1.095 3.020 ;
      RECT 1.605 2.290 1.805 3.020 ;
      RECT 2.105 2.290 2.120 3.020 ;
      RECT 2.770 2.290 2.785 3.020 ;
      RECT 3.085 2.290 3.285 3.020 ;
      RECT 1.265 3.260 3.020 3.430 ;
      RECT 1.870 3.430 2.040 3.775 ;
      RECT 2.850 3.430 3.020 3.775 ;
      RECT 0.180 3.775 0.380 4.505 ;
      RECT 0.645 3.775 0.845 5.340 ;
      RECT 1.855 3.775 2.055 4.505 ;
      RECT 2.345 3.775 2.545 5.340 ;
      RECT 2.835 3.775 3.035 4.505 ;
      RECT 3.300 3.775 3.500 4.505 ;
      RECT 0.000 5.340 3.680 5.540 ;
    LAYER met1 ;
      RECT 0.145 3.785 0.415 4.005 ;
      RECT 3.265 3.785 3.535 4.005 ;
      RECT 0.145 4.005 3.535 4.275 ;
      RECT 0.145 4.275 0.415 4.495 ;
      RECT 3.265 4.275 3.535 4.495 ;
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
        RECT 0.410 1.950 3.460 2.120 ;
    END
  END C0
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.290 2.520 4.730 2.790 ;
    END
  END C1
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.890 3.260 3.940 3.430 ;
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
        RECT 0.650 1.610 4.295 1.780 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.100 5.060 0.100 ;
      RECT 0.180 0.100 0.380 1.330 ;
      RECT 1.595 0.100 1.795 1.330 ;
      RECT 3.035 0.100 3.235 1.330 ;
      RECT 4.680 0.100 4.880 1.330 ;
      RECT 0.635 0.600 0.835 1.330 ;
      RECT 2.075 0.600 2.275 1.330 ;
      RECT 3.515 0.600 3.715 1.330 ;
      RECT 0.650 1.330 0.820 1.610 ;
      RECT 2.090 1.330 2.260 1.610 ;
      RECT 3.530 1.330 3.700 1.610 ;
      RECT 4.125 1.780 4.295 3.760 ;
      RECT 0.410 2.120 0.580 2.290 ;
      RECT 1.850 2.120 2.020 2.290 ;
      RECT 3.290 2.120 3.460 2.290 ;
      RECT 0.395 2.290 0.595 3.020 ;
      RECT 0.875 2.290 1.075 3.020 ;
      RECT 1.355 2.290 1.555 3.020 ;
      RECT 1.835 2.290 2.035 3.020 ;
      RECT 2.315 2.290 2.515 3.020 ;
      RECT 2.795 2.290 2.995 3.020 ;
      RECT 3.275 2.290 3.475 3.020 ;
      RECT 3.755 2.290 3.955 3.020 ;
      RECT 4.465 2.290 4.665 3.020 ;
      RECT 0.890 3.020 1.060 3.260 ;
      RECT 2.330 3.020 2.500 3.260 ;
      RECT 3.770 3.020 3.940 3.260 ;
      RECT 0.180 3.760 0.380 5.340 ;
      RECT 1.115 3.760 1.315 4.850 ;
      RECT 1.595 3.760 1.795 5.340 ;
      RECT 2.555 3.760 2.755 4.850 ;
      RECT 3.035 3.760 3.235 5.340 ;
      RECT 4.110 3.760 4.310 4.850 ;
      RECT 4.680 3.760 4.880 5.340 ;
      RECT 0.000 5.340 5.060 5.540 ;
    LAYER met1 ;
      RECT 1.080 3.950 1.350 4.170 ;
      RECT 2.520 3.950 2.790 4.170 ;
      RECT 4.075 3.950 4.345 4.170 ;
      RECT 1.080 4.170 4.345 4.440 ;
      RECT 1.080 4.440 1.350 4.660 ;
      RECT 2.520 4.440 2.790 4.660 ;
      RECT 4.075 4.440 4.345 4.660 ;
  END
END ovis_csc0_4

MACRO ovis_fa_1
  CLASS CORE ;
  FOREIGN ovis_fa_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.740 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ovis_core ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.330 2.120 4.450 2.350 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.330 2.490 6.640 2.720 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.120 1.610 5.350 1.780 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.285 0.535 7.455 4.885 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.805 0.535 7.975 4.885 ;
    END
  END SUM
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 8.740 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 8.740 2.400 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.400 8.740 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 8.740 5.680 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.100 8.740 0.100 ;
      RECT 0.645 0.100 0.845 1.440 ;
      RECT 2.910 0.100 3.110 1.440 ;
      RECT 3.920 0.100 4.120 1.440 ;
      RECT 6.645 0.100 6.845 1.440 ;
      RECT 8.360 0.100 8.560 1.265 ;
      RECT 7.270 0.535 7.285 1.265 ;
      RECT 7.455 0.535 7.470 1.265 ;
      RECT 7.790 0.535 7.805 1.265 ;
      RECT 7.975 0.535 7.990 1.265 ;
      RECT 0.180 0.710 0.380 1.440 ;
      RECT 1.750 0.710 1.950 1.440 ;
      RECT 2.375 0.710 2.575 1.440 ;
      RECT 3.415 0.710 3.615 1.440 ;
      RECT 5.520 0.710 5.720 1.440 ;
      RECT 6.125 0.710 6.325 1.440 ;
      RECT 1.765 1.440 1.935 3.795 ;
      RECT 5.535 1.440 5.705 3.600 ;
      RECT 2.120 1.780 2.290 1.950 ;
      RECT 3.670 1.780 3.840 1.950 ;
      RECT 5.180 1.780 5.350 1.950 ;
      RECT 0.395 1.950 0.595 3.260 ;
      RECT 0.895 1.950 1.095 3.260 ;
      RECT 1.395 1.950 1.595 3.260 ;
      RECT 2.105 1.950 2.305 3.260 ;
      RECT 2.645 1.950 2.845 3.260 ;
      RECT 3.175 1.950 3.375 3.260 ;
      RECT 3.655 1.950 3.855 3.260 ;
      RECT 4.185 1.950 4.385 3.260 ;
      RECT 4.665 1.950 4.865 3.260 ;
      RECT 5.165 1.950 5.365 3.260 ;
      RECT 5.875 1.950 6.075 3.260 ;
      RECT 6.375 1.950 6.575 3.260 ;
      RECT 6.915 1.950 7.115 3.260 ;
      RECT 8.145 1.950 8.345 3.260 ;
      RECT 2.910 3.600 3.110 5.340 ;
      RECT 3.415 3.600 3.615 4.330 ;
      RECT 3.920 3.600 4.120 5.340 ;
      RECT 5.520 3.600 5.720 4.330 ;
      RECT 6.125 3.600 6.325 4.330 ;
      RECT 6.645 3.600 6.845 5.340 ;
      RECT 0.180 3.795 0.380 4.885 ;
      RECT 0.645 3.795 0.845 5.340 ;
      RECT 1.750 3.795 1.950 4.885 ;
      RECT 2.375 3.795 2.575 4.885 ;
      RECT 7.270 3.795 7.285 4.885 ;
      RECT 7.455 3.795 7.470 4.885 ;
      RECT 7.790 3.795 7.805 4.885 ;
      RECT 7.975 3.795 7.990 4.885 ;
      RECT 8.360 3.795 8.560 5.340 ;
      RECT 0.000 5.340 8.740 5.540 ;
    LAYER met1 ;
      RECT 0.145 0.720 0.415 0.940 ;
      RECT 2.340 0.720 2.610 0.940 ;
      RECT 3.380 0.720 3.650 0.940 ;
      RECT 6.090 0.720 6.360 0.940 ;
      RECT 0.145 0.940 2.610 1.210 ;
      RECT 3.380 0.940 6.360 1.210 ;
      RECT 0.145 1.210 0.415 1.430 ;
      RECT 2.340 1.210 2.610 1.430 ;
      RECT 3.380 1.210 3.650 1.430 ;
      RECT 6.090 1.210 6.360 1.430 ;
      RECT 5.455 2.120 8.410 2.350 ;
      RECT 1.685 2.860 7.180 3.090 ;
      RECT 3.380 3.610 3.650 3.830 ;
      RECT 6.090 3.610 6.360 3.830 ;
      RECT 3.380 3.830 6.360 4.100 ;
      RECT 0.145 3.985 0.415 4.205 ;
      RECT 2.340 3.985 2.610 4.205 ;
      RECT 3.380 4.100 3.650 4.320 ;
      RECT 6.090 4.100 6.360 4.320 ;
      RECT 0.145 4.205 2.610 4.475 ;
      RECT 0.145 4.475 0.415 4.695 ;
      RECT 2.340 4.475 2.610 4.695 ;
  END
END ovis_fa_1

MACRO ovis_fa_2
  CLASS CORE ;
  FOREIGN ovis_fa_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.200 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ovis_core ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.315 2.490 4.295 2.720 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.275 2.860 6.445 3.090 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.065 1.610 5.175 1.780 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.090 0.535 7.260 4.885 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.280 0.535 8.450 4.885 ;
    END
  END SUM
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 9.200 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 9.200 2.400 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.400 9.200 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 9.200 5.680 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.100 9.200 0.100 ;
      RECT 0.620 0.100 0.820 1.440 ;
      RECT 2.830 0.100 3.030 1.440 ;
      RECT 3.790 0.100 3.990 1.440 ;
      RECT 6.450 0.100 6.650 1.440 ;
      RECT 7.670 0.100 7.870 1.265 ;
      RECT 8.835 0.100 9.035 1.265 ;
      RECT 7.075 0.535 7.090 1.265 ;
      RECT 7.260 0.535 7.275 1.265 ;
      RECT 8.265 0.535 8.280 1.265 ;
      RECT 8.450 0.535 8.465 1.265 ;
      RECT 0.165 0.710 0.365 1.440 ;
      RECT 1.695 0.710 1.895 1.440 ;
      RECT 2.320 0.710 2.520 1.440 ;
      RECT 3.310 0.710 3.510 1.440 ;
      RECT 5.345 0.710 5.545 1.440 ;
      RECT 5.940 0.710 6.140 1.440 ;
      RECT 1.710 1.440 1.880 3.795 ;
      RECT 5.360 1.440 5.530 3.600 ;
      RECT 2.065 1.780 2.235 1.950 ;
      RECT 3.565 1.780 3.735 1.950 ;
      RECT 5.005 1.780 5.175 1.950 ;
      RECT 0.380 1.950 0.580 3.260 ;
      RECT 0.860 1.950 1.060 3.260 ;
      RECT 1.340 1.950 1.540 3.260 ;
      RECT 2.050 1.950 2.250 3.260 ;
      RECT 2.590 1.950 2.790 3.260 ;
      RECT 3.070 1.950 3.270 3.260 ;
      RECT 3.550 1.950 3.750 3.260 ;
      RECT 4.030 1.950 4.230 3.260 ;
      RECT 4.510 1.950 4.710 3.260 ;
      RECT 4.990 1.950 5.190 3.260 ;
      RECT 5.700 1.950 5.900 3.260 ;
      RECT 6.180 1.950 6.380 3.260 ;
      RECT 6.720 1.950 6.920 3.260 ;
      RECT 7.430 1.950 7.630 3.260 ;
      RECT 7.910 1.950 8.110 3.260 ;
      RECT 8.620 1.950 8.820 3.260 ;
      RECT 2.830 3.600 3.030 5.340 ;
      RECT 3.310 3.600 3.510 4.330 ;
      RECT 3.790 3.600 3.990 5.340 ;
      RECT 5.345 3.600 5.545 4.330 ;
      RECT 5.940 3.600 6.140 4.330 ;
      RECT 6.450 3.600 6.650 5.340 ;
      RECT 0.165 3.795 0.365 4.885 ;
      RECT 0.620 3.795 0.820 5.340 ;
      RECT 1.695 3.795 1.895 4.885 ;
      RECT 2.320 3.795 2.520 4.885 ;
      RECT 7.075 3.795 7.090 4.885 ;
      RECT 7.260 3.795 7.275 4.885 ;
      RECT 7.670 3.795 7.870 5.340 ;
      RECT 8.265 3.795 8.280 4.885 ;
      RECT 8.450 3.795 8.465 4.885 ;
      RECT 8.835 3.795 9.035 5.340 ;
      RECT 0.000 5.340 9.200 5.540 ;
    LAYER met1 ;
      RECT 0.130 0.720 0.400 0.940 ;
      RECT 2.285 0.720 2.555 0.940 ;
      RECT 3.275 0.720 3.545 0.940 ;
      RECT 5.905 0.720 6.175 0.940 ;
      RECT 0.130 0.940 2.555 1.210 ;
      RECT 3.275 0.940 6.175 1.210 ;
      RECT 0.130 1.210 0.400 1.430 ;
      RECT 2.285 1.210 2.555 1.430 ;
      RECT 3.275 1.210 3.545 1.430 ;
      RECT 5.905 1.210 6.175 1.430 ;
      RECT 1.630 2.120 7.695 2.350 ;
      RECT 5.280 2.490 8.885 2.720 ;
      RECT 3.275 3.610 3.545 3.830 ;
      RECT 5.905 3.610 6.175 3.830 ;
      RECT 3.275 3.830 6.175 4.100 ;
      RECT 0.130 3.985 0.400 4.205 ;
      RECT 2.285 3.985 2.555 4.205 ;
      RECT 3.275 4.100 3.545 4.320 ;
      RECT 5.905 4.100 6.175 4.320 ;
      RECT 0.130 4.205 2.555 4.475 ;
      RECT 0.130 4.475 0.400 4.695 ;
      RECT 2.285 4.475 2.555 4.695 ;
  END
END ovis_fa_2

MACRO ovis_fa_4
  CLASS CORE ;
  FOREIGN ovis_fa_4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.040 BY 5.440 ;
  SYMMETRY X Y ;
  SITE ovis_core ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.310 2.490 4.280 2.720 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.270 2.860 6.430 3.090 ;
    END
  END B
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.060 1.610 5.160 1.780 ;
    END
  END CIN
  PIN COUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 7.015 1.610 7.185 4.885 ;
    END
  END COUT
  PIN SUM
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.165 1.610 9.335 4.885 ;
    END
  END SUM
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 11.040 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 11.040 2.400 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.400 11.040 5.440 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 5.200 11.040 5.680 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.100 11.040 0.100 ;
      RECT 0.615 0.100 0.815 1.440 ;
      RECT 2.815 0.100 3.015 1.440 ;
      RECT 3.775 0.100 3.975 1.440 ;
      RECT 6.405 0.100 6.605 1.440 ;
      RECT 7.595 0.100 7.795 1.265 ;
      RECT 8.555 0.100 8.755 1.265 ;
      RECT 9.745 0.100 9.945 1.265 ;
      RECT 10.680 0.100 10.880 1.265 ;
      RECT 7.000 0.535 7.200 1.265 ;
      RECT 8.075 0.535 8.275 1.265 ;
      RECT 9.150 0.535 9.350 1.265 ;
      RECT 10.225 0.535 10.425 1.265 ;
      RECT 0.160 0.710 0.360 1.440 ;
      RECT 1.690 0.710 1.890 1.440 ;
      RECT 2.310 0.710 2.510 1.440 ;
      RECT 3.295 0.710 3.495 1.440 ;
      RECT 5.330 0.710 5.530 1.440 ;
      RECT 5.925 0.710 6.125 1.440 ;
      RECT 7.015 1.265 7.185 1.610 ;
      RECT 8.090 1.265 8.260 1.610 ;
      RECT 9.165 1.265 9.335 1.610 ;
      RECT 10.240 1.265 10.410 1.610 ;
      RECT 1.705 1.440 1.875 3.795 ;
      RECT 5.345 1.440 5.515 3.600 ;
      RECT 7.185 1.610 8.260 1.780 ;
      RECT 9.335 1.610 10.410 1.780 ;
      RECT 2.060 1.780 2.230 1.950 ;
      RECT 3.550 1.780 3.720 1.950 ;
      RECT 4.990 1.780 5.160 1.950 ;
      RECT 0.375 1.950 0.575 3.260 ;
      RECT 0.855 1.950 1.055 3.260 ;
      RECT 1.335 1.950 1.535 3.260 ;
      RECT 2.045 1.950 2.245 3.260 ;
      RECT 2.575 1.950 2.775 3.260 ;
      RECT 3.055 1.950 3.255 3.260 ;
      RECT 3.535 1.950 3.735 3.260 ;
      RECT 4.015 1.950 4.215 3.260 ;
      RECT 4.495 1.950 4.695 3.260 ;
      RECT 4.975 1.950 5.175 3.260 ;
      RECT 5.685 1.950 5.885 3.260 ;
      RECT 6.165 1.950 6.365 3.260 ;
      RECT 6.645 1.950 6.845 3.260 ;
      RECT 7.355 1.950 7.555 3.260 ;
      RECT 7.835 1.950 8.035 3.260 ;
      RECT 8.315 1.950 8.515 3.260 ;
      RECT 8.795 1.950 8.995 3.260 ;
      RECT 9.505 1.950 9.705 3.260 ;
      RECT 9.985 1.950 10.185 3.260 ;
      RECT 10.465 1.950 10.665 3.260 ;
      RECT 2.815 3.600 3.015 5.340 ;
      RECT 3.295 3.600 3.495 4.330 ;
      RECT 3.775 3.600 3.975 5.340 ;
      RECT 5.330 3.600 5.530 4.330 ;
      RECT 5.925 3.600 6.125 4.330 ;
      RECT 6.405 3.600 6.605 5.340 ;
      RECT 0.160 3.795 0.360 4.885 ;
      RECT 0.615 3.795 0.815 5.340 ;
      RECT 1.690 3.795 1.890 4.885 ;
      RECT 2.310 3.795 2.510 4.885 ;
      RECT 7.000 3.795 7.015 4.885 ;
      RECT 7.185 3.795 7.200 4.885 ;
      RECT 7.595 3.795 7.795 5.340 ;
      RECT 8.075 3.795 8.275 4.885 ;
      RECT 8.555 3.795 8.755 5.340 ;
      RECT 9.150 3.795 9.165 4.885 ;
      RECT 9.335 3.795 9.350 4.885 ;
      RECT 9.745 3.795 9.945 5.340 ;
      RECT 10.225 3.795 10.425 4.885 ;
      RECT 10.680 3.795 10.880 5.340 ;
      RECT 0.000 5.340 11.040 5.540 ;
    LAYER met1 ;
      RECT 0.125 0.720 0.395 0.940 ;
      RECT 2.275 0.720 2.545 0.940 ;
      RECT 3.260 0.720 3.530 0.940 ;
      RECT 5.890 0.720 6.160 0.940 ;
      RECT 0.125 0.940 2.545 1.210 ;
      RECT 3.260 0.940 6.160 1.210 ;
      RECT 0.125 1.210 0.395 1.430 ;
      RECT 2.275 1.210 2.545 1.430 ;
      RECT 3.260 1.210 3.530 1.430 ;
      RECT 5.890 1.210 6.160 1.430 ;
      RECT 1.625 2.120 8.580 2.350 ;
      RECT 5.265 2.490 10.730 2.720 ;
      RECT 3.260 3.610 3.530 3.830 ;
      RECT 5.890 3.610 6.160 3.830 ;
      RECT 3.260 3.830 6.160 4.100 ;
      RECT 0.125 3.985 0.395 4.205 ;
      RECT 2.275 3.985 2.545 4.205 ;
      RECT 6.965 3.985 7.235 4.205 ;
      RECT 8.040 3.985 8.310 4.205 ;
      RECT 9.115 3.985 9.385 4.205 ;
      RECT 10.190 3.985 10.460 4.205 ;
      RECT 3.260 4.100 3.530 4.320 ;
      RECT 5.890 4.100 6.160 4.320 ;
      RECT 0.125 4.205 2.545 4.475 ;
      RECT 6.965 4.205 8.310 4.475 ;
      RECT 9.115 4.205 10.460 4.475 ;
      RECT 0.125 4.475 0.395 4.695 ;
      RECT 2.275 4.475 2.545 4.695 ;
      RECT 6.965 4.475 7.235 4.695 ;
      RECT 8.040 4.475 8.310 4.695 ;
      RECT 9.115 4.475 9.385 4.695 ;
      RECT 10.190 4.475 10.460 4.695 ;
  END
END ovis_fa_4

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
      RECT 0.000 -0.100 0.920 0.100 ;
      RECT 0.360 0.100 0.560 1.165 ;
      RECT 0.360 4.275 0.560 5.340 ;
      RECT 0.000 5.340 0.920 5.540 ;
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
        RECT 0.410 2.155 0.610 2.885 ;
    END
  END C0
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.670 2.155 1.870 2.885 ;
    END
  END C1
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.150 2.155 1.350 2.885 ;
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
        RECT 0.780 0.710 0.980 3.400 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.100 2.300 0.100 ;
      RECT 1.905 0.100 2.105 1.440 ;
      RECT 0.175 0.710 0.375 1.440 ;
      RECT 1.410 0.710 1.610 1.440 ;
      RECT 0.980 3.200 1.610 3.400 ;
      RECT 1.410 3.400 1.610 4.505 ;
      RECT 0.175 3.775 0.375 5.340 ;
      RECT 1.905 3.775 2.105 5.340 ;
      RECT 0.000 5.340 2.300 5.540 ;
    LAYER met1 ;
      RECT 0.140 0.720 0.410 0.940 ;
      RECT 1.375 0.720 1.645 0.940 ;
      RECT 0.140 0.940 1.645 1.210 ;
      RECT 0.140 1.210 0.410 1.430 ;
      RECT 1.375 1.210 1.645 1.430 ;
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
        RECT 1.110 1.950 2.720 2.120 ;
    END
  END C0
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.590 2.290 2.240 3.020 ;
    END
  END C1
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.610 3.260 3.220 3.430 ;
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
        RECT 0.225 1.610 0.395 4.505 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.100 3.680 0.100 ;
      RECT 1.815 0.100 2.015 1.440 ;
      RECT 0.210 0.710 0.410 1.440 ;
      RECT 0.845 0.710 1.045 1.440 ;
      RECT 1.335 0.710 1.535 1.440 ;
      RECT 2.295 0.710 2.495 1.440 ;
      RECT 2.785 0.710 2.985 1.440 ;
      RECT 3.270 0.710 3.470 1.440 ;
      RECT 0.860 1.440 1.030 1.610 ;
      RECT 2.800 1.440 2.970 1.610 ;
      RECT 0.395 1.610 2.970 1.780 ;
      RECT 1.110 2.120 1.280 2.290 ;
      RECT 2.550 2.120 2.720 2.290 ;
      RECT 0.595 2.290 0.795 3.020 ;
      RECT 1.095 2.290 1.295 3.020 ;
      RECT 1.575 2.290 1.590 3.020 ;
      RECT 2.240 2.290 2.255 3.020 ;
      RECT 2.535 2.290 2.735 3.020 ;
      RECT 3.035 2.290 3.235 3.020 ;
      RECT 0.610 3.020 0.780 3.260 ;
      RECT 3.050 3.020 3.220 3.260 ;
      RECT 0.210 3.775 0.225 4.505 ;
      RECT 0.395 3.775 0.410 4.505 ;
      RECT 1.335 3.775 1.535 5.340 ;
      RECT 1.815 3.775 2.015 4.505 ;
      RECT 2.295 3.775 2.495 5.340 ;
      RECT 3.270 3.775 3.470 4.505 ;
      RECT 0.000 5.340 3.680 5.540 ;
    LAYER met1 ;
      RECT 0.175 0.720 0.445 0.940 ;
      RECT 1.300 0.720 1.570 0.940 ;
      RECT 2.260 0.720 2.530 0.940 ;
      RECT 3.235 0.720 3.505 0.940 ;
      RECT 0.175 0.940 1.570 1.210 ;
      RECT 2.260 0.940 3.505 1.210 ;
      RECT 0.175 1.210 0.445 1.430 ;
      RECT 1.300 1.210 1.570 1.430 ;
      RECT 2.260 1.210 2.530 1.430 ;
      RECT 3.235 1.210 3.505 1.430 ;
      RECT 0.175 3.785 0.445 4.005 ;
      RECT 1.780 3.785 2.050 4.005 ;
      RECT 3.235 3.785 3.505 4.005 ;
      RECT 0.175 4.005 3.505 4.275 ;
      RECT 0.175 4.275 0.445 4.495 ;
      RECT 1.780 4.275 2.050 4.495 ;
      RECT 3.235 4.275 3.505 4.495 ;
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
      LAYER met1 ;
        RECT 0.325 2.165 5.195 2.435 ;
    END
  END C0
  PIN C1
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.595 3.260 4.155 3.430 ;
    END
  END C1
  PIN CIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.805 2.605 4.715 2.875 ;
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
        RECT 0.645 1.610 4.875 1.780 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.100 5.520 0.100 ;
      RECT 1.820 0.100 2.020 1.330 ;
      RECT 3.755 0.100 3.955 1.330 ;
      RECT 0.175 0.600 0.375 1.330 ;
      RECT 0.630 0.600 0.830 1.330 ;
      RECT 1.225 0.600 1.425 1.330 ;
      RECT 2.300 0.600 2.500 1.330 ;
      RECT 2.780 0.600 2.980 1.330 ;
      RECT 3.235 0.600 3.435 1.330 ;
      RECT 4.210 0.600 4.410 1.330 ;
      RECT 4.690 0.600 4.890 1.330 ;
      RECT 5.145 0.600 5.345 1.330 ;
      RECT 0.645 1.330 0.815 1.610 ;
      RECT 2.795 1.330 2.965 1.610 ;
      RECT 4.705 1.330 4.875 1.610 ;
      RECT 1.240 1.780 1.410 3.760 ;
      RECT 0.390 1.995 0.590 3.045 ;
      RECT 0.870 1.995 1.070 3.045 ;
      RECT 1.580 1.995 1.780 3.045 ;
      RECT 2.060 1.995 2.260 3.045 ;
      RECT 2.540 1.995 2.740 3.045 ;
      RECT 3.020 1.995 3.220 3.045 ;
      RECT 3.970 1.995 4.170 3.045 ;
      RECT 4.450 1.995 4.650 3.045 ;
      RECT 4.930 1.995 5.130 3.045 ;
      RECT 1.595 3.045 1.765 3.260 ;
      RECT 2.075 3.045 2.245 3.260 ;
      RECT 3.985 3.045 4.155 3.260 ;
      RECT 0.175 3.760 0.375 5.340 ;
      RECT 1.225 3.760 1.425 4.850 ;
      RECT 1.820 3.760 2.020 5.340 ;
      RECT 2.300 3.760 2.500 4.850 ;
      RECT 3.495 3.760 3.695 5.340 ;
      RECT 4.210 3.760 4.410 4.850 ;
      RECT 5.145 3.760 5.345 5.340 ;
      RECT 0.000 5.340 5.520 5.540 ;
    LAYER met1 ;
      RECT 0.140 0.610 0.410 0.830 ;
      RECT 1.190 0.610 1.460 0.830 ;
      RECT 2.265 0.610 2.535 0.830 ;
      RECT 3.200 0.610 3.470 0.830 ;
      RECT 4.175 0.610 4.445 0.830 ;
      RECT 5.110 0.610 5.380 0.830 ;
      RECT 0.140 0.830 1.460 1.100 ;
      RECT 2.265 0.830 3.470 1.100 ;
      RECT 4.175 0.830 5.380 1.100 ;
      RECT 0.140 1.100 0.410 1.320 ;
      RECT 1.190 1.100 1.460 1.320 ;
      RECT 2.265 1.100 2.535 1.320 ;
      RECT 3.200 1.100 3.470 1.320 ;
      RECT 4.175 1.100 4.445 1.320 ;
      RECT 5.110 1.100 5.380 1.320 ;
      RECT 1.190 3.950 1.460 4.170 ;
      RECT 2.265 3.950 2.535 4.170 ;
      RECT 4.175 3.950 4.445 4.170 ;
      RECT 1.190 4.170 4.445 4.440 ;
      RECT 1.190 4.440 1.460 4.660 ;
      RECT 2.265 4.440 2.535 4.660 ;
      RECT 4.175 4.440 4.445 4.660 ;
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
        RECT 1.150 2.155 1.350 2.885 ;
    END
  END CI
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.410 2.155 0.610 2.885 ;
    END
  END G
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.670 2.155 1.870 2.885 ;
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
        RECT 0.780 0.710 0.980 3.400 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.100 2.300 0.100 ;
      RECT 0.175 0.100 0.375 1.440 ;
      RECT 1.905 0.100 2.105 1.440 ;
      RECT 0.980 3.200 1.610 3.400 ;
      RECT 1.410 3.400 1.610 4.505 ;
      RECT 0.175 3.775 0.375 5.340 ;
      RECT 0.780 3.775 0.980 4.505 ;
      RECT 1.905 3.775 2.105 4.505 ;
      RECT 0.000 5.340 2.300 5.540 ;
    LAYER met1 ;
      RECT 0.745 3.785 1.015 4.005 ;
      RECT 1.870 3.785 2.140 4.005 ;
      RECT 0.745 4.005 2.140 4.275 ;
      RECT 0.745 4.275 1.015 4.495 ;
      RECT 1.870 4.275 2.140 4.495 ;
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
        RECT 0.610 1.610 3.220 1.780 ;
    END
  END CI
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.590 2.020 2.240 2.750 ;
    END
  END G
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.110 2.920 2.720 3.090 ;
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
        RECT 0.225 3.260 2.970 3.430 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.100 3.680 0.100 ;
      RECT 1.335 0.100 1.535 1.440 ;
      RECT 2.295 0.100 2.495 1.440 ;
      RECT 0.210 0.710 0.410 1.440 ;
      RECT 1.815 0.710 2.015 1.440 ;
      RECT 3.270 0.710 3.470 1.440 ;
      RECT 0.225 1.440 0.395 3.260 ;
      RECT 0.610 1.780 0.780 2.020 ;
      RECT 3.050 1.780 3.220 2.020 ;
      RECT 0.595 2.020 0.795 2.750 ;
      RECT 1.095 2.020 1.295 2.750 ;
      RECT 1.575 2.020 1.590 2.750 ;
      RECT 2.240 2.020 2.255 2.750 ;
      RECT 2.535 2.020 2.735 2.750 ;
      RECT 3.035 2.020 3.235 2.750 ;
      RECT 1.110 2.750 1.280 2.920 ;
      RECT 2.550 2.750 2.720 2.920 ;
      RECT 0.860 3.430 1.030 3.775 ;
      RECT 2.800 3.430 2.970 3.775 ;
      RECT 0.210 3.775 0.410 4.505 ;
      RECT 0.845 3.775 1.045 4.505 ;
      RECT 1.335 3.775 1.535 4.505 ;
      RECT 1.815 3.775 2.015 5.340 ;
      RECT 2.295 3.775 2.495 4.505 ;
      RECT 2.785 3.775 2.985 4.505 ;
      RECT 3.270 3.775 3.470 4.505 ;
      RECT 0.000 5.340 3.680 5.540 ;
    LAYER met1 ;
      RECT 0.175 0.720 0.445 0.940 ;
      RECT 1.780 0.720 2.050 0.940 ;
      RECT 3.235 0.720 3.505 0.940 ;
      RECT 0.175 0.940 3.505 1.210 ;
      RECT 0.175 1.210 0.445 1.430 ;
      RECT 1.780 1.210 2.050 1.430 ;
      RECT 3.235 1.210 3.505 1.430 ;
      RECT 0.175 3.785 0.445 4.005 ;
      RECT 1.300 3.785 1.570 4.005 ;
      RECT 2.260 3.785 2.530 4.005 ;
      RECT 3.235 3.785 3.505 4.005 ;
      RECT 0.175 4.005 1.570 4.275 ;
      RECT 2.260 4.005 3.505 4.275 ;
      RECT 0.175 4.275 0.445 4.495 ;
      RECT 1.300 4.275 1.570 4.495 ;
      RECT 2.260 4.275 2.530 4.495 ;
      RECT 3.235 4.275 3.505 4.495 ;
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
        RECT 0.550 1.610 5.110 1.780 ;
    END
  END CI
  PIN G
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.530 2.920 4.110 3.090 ;
    END
  END G
  PIN P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.970 2.250 4.690 2.520 ;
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
        RECT 0.195 3.260 4.860 3.430 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.100 5.520 0.100 ;
      RECT 1.275 0.100 1.475 1.330 ;
      RECT 2.235 0.100 2.435 1.330 ;
      RECT 4.175 0.100 4.375 1.330 ;
      RECT 0.180 0.600 0.380 1.330 ;
      RECT 1.755 0.600 1.955 1.330 ;
      RECT 3.450 0.600 3.650 1.330 ;
      RECT 5.140 0.600 5.340 1.330 ;
      RECT 0.195 1.330 0.365 3.260 ;
      RECT 0.550 1.780 0.720 2.020 ;
      RECT 2.990 1.780 3.160 2.020 ;
      RECT 4.940 1.780 5.110 2.020 ;
      RECT 0.535 2.020 0.735 2.750 ;
      RECT 1.035 2.020 1.235 2.750 ;
      RECT 1.515 2.020 1.715 2.750 ;
      RECT 1.995 2.020 2.195 2.750 ;
      RECT 2.475 2.020 2.675 2.750 ;
      RECT 2.975 2.020 3.175 2.750 ;
      RECT 3.925 2.020 4.125 2.750 ;
      RECT 4.425 2.020 4.625 2.750 ;
      RECT 4.925 2.020 5.125 2.750 ;
      RECT 1.530 2.750 1.700 2.920 ;
      RECT 2.010 2.750 2.180 2.920 ;
      RECT 3.940 2.750 4.110 2.920 ;
      RECT 0.800 3.430 0.970 3.760 ;
      RECT 2.740 3.430 2.910 3.760 ;
      RECT 4.690 3.430 4.860 3.760 ;
      RECT 0.180 3.760 0.380 4.850 ;
      RECT 0.785 3.760 0.985 4.850 ;
      RECT 1.275 3.760 1.475 4.850 ;
      RECT 1.755 3.760 1.955 5.340 ;
      RECT 2.235 3.760 2.435 4.850 ;
      RECT 2.725 3.760 2.925 4.850 ;
      RECT 3.190 3.760 3.390 4.850 ;
      RECT 3.710 3.760 3.910 5.340 ;
      RECT 4.175 3.760 4.375 4.850 ;
      RECT 4.675 3.760 4.875 4.850 ;
      RECT 5.140 3.760 5.340 4.850 ;
      RECT 0.000 5.340 5.520 5.540 ;
    LAYER met1 ;
      RECT 0.145 0.610 0.415 0.830 ;
      RECT 1.720 0.610 1.990 0.830 ;
      RECT 3.415 0.610 3.685 0.830 ;
      RECT 5.105 0.610 5.375 0.830 ;
      RECT 0.145 0.830 5.375 1.100 ;
      RECT 0.145 1.100 0.415 1.320 ;
      RECT 1.720 1.100 1.990 1.320 ;
      RECT 3.415 1.100 3.685 1.320 ;
      RECT 5.105 1.100 5.375 1.320 ;
      RECT 0.145 3.950 0.415 4.170 ;
      RECT 1.240 3.950 1.510 4.170 ;
      RECT 2.200 3.950 2.470 4.170 ;
      RECT 3.155 3.950 3.425 4.170 ;
      RECT 4.140 3.950 4.410 4.170 ;
      RECT 5.105 3.950 5.375 4.170 ;
      RECT 0.145 4.170 1.510 4.440 ;
      RECT 2.200 4.170 3.425 4.440 ;
      RECT 4.140 4.170 5.375 4.440 ;
      RECT 0.145 4.440 0.415 4.660 ;
      RECT 1.240 4.440 1.510 4.660 ;
      RECT 2.200 4.440 2.470 4.660 ;
      RECT 3.155 4.440 3.425 4.660 ;
      RECT 4.140 4.440 4.410 4.660 ;
      RECT 5.105 4.440 5.375 4.660 ;
  END
END ovis_xgatec_4

END LIBRARY
