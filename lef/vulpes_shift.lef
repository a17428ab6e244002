# vulpes-shift cell abstracts, written by flow/lef_lib.tcl from Magic's LEF
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE CoreSite
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO dtsaff_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN dtsaff_1 0 0 ;
  SIZE 18.720 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN INP
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
     LAYER Metal1 ;
       RECT 6.395 1.350 6.715 1.650 ;
    END
  END INP
  PIN INN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.096200 ;
    PORT
     LAYER Metal1 ;
       RECT 12.005 1.350 12.325 1.650 ;
    END
  END INN
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.512200 ;
    PORT
     LAYER Metal1 ;
       RECT 13.025 1.350 13.345 1.390 ;
       RECT 13.025 1.390 13.845 1.650 ;
       RECT 14.045 1.350 14.365 1.650 ;
       RECT 4.355 1.350 4.675 1.650 ;
       RECT 4.875 1.390 5.695 1.650 ;
       RECT 5.375 1.350 5.695 1.390 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.591600 ;
    PORT
     LAYER Metal1 ;
       RECT 18.155 0.570 18.415 3.170 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.591600 ;
    PORT
     LAYER Metal1 ;
       RECT 0.305 0.570 0.565 3.170 ;
    END
  END QN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
     LAYER Metal1 ;
       RECT 0.000 3.560 18.720 4.000 ;
       RECT 0.815 2.310 1.075 3.560 ;
       RECT 1.835 2.310 2.095 3.560 ;
       RECT 10.505 2.310 10.765 3.560 ;
       RECT 13.055 2.810 13.315 3.560 ;
       RECT 14.075 2.810 14.335 3.560 ;
       RECT 15.095 2.310 15.355 3.560 ;
       RECT 16.625 2.310 16.885 3.560 ;
       RECT 17.645 2.310 17.905 3.560 ;
       RECT 3.365 2.310 3.625 3.560 ;
       RECT 4.385 2.810 4.645 3.560 ;
       RECT 5.405 2.810 5.665 3.560 ;
       RECT 7.955 2.310 8.215 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
     LAYER Metal1 ;
       RECT 0.000 -0.220 18.720 0.220 ;
       RECT 0.815 0.220 1.075 1.170 ;
       RECT 1.325 0.220 1.585 1.170 ;
       RECT 11.015 0.220 11.275 1.170 ;
       RECT 13.565 0.220 13.825 0.730 ;
       RECT 14.075 0.220 14.335 0.800 ;
       RECT 15.095 0.220 15.355 1.170 ;
       RECT 17.135 0.220 17.395 1.170 ;
       RECT 17.645 0.220 17.905 1.170 ;
       RECT 3.365 0.220 3.625 1.170 ;
       RECT 4.385 0.220 4.645 0.800 ;
       RECT 4.895 0.220 5.155 0.730 ;
       RECT 7.445 0.220 7.705 1.170 ;
       RECT 8.465 0.220 8.725 1.170 ;
       RECT 9.995 0.220 10.255 1.170 ;
    END
  END VSS
  OBS
   LAYER Metal1 ;
     RECT 0.785 1.350 1.105 1.650 ;
     RECT 1.325 2.310 1.585 3.170 ;
     RECT 1.550 1.830 1.870 1.870 ;
     RECT 1.550 1.870 3.135 2.130 ;
     RECT 1.815 1.390 2.380 1.650 ;
     RECT 1.835 0.570 2.095 1.170 ;
     RECT 1.835 1.350 2.380 1.390 ;
     RECT 10.475 1.830 10.795 2.130 ;
     RECT 10.505 0.570 10.765 1.170 ;
     RECT 10.985 1.350 11.305 1.390 ;
     RECT 10.985 1.390 11.805 1.650 ;
     RECT 11.505 1.870 12.825 2.130 ;
     RECT 11.525 0.570 11.785 1.390 ;
     RECT 11.525 1.650 11.785 1.870 ;
     RECT 12.035 0.570 12.805 0.830 ;
     RECT 12.035 0.830 12.295 1.170 ;
     RECT 12.545 0.550 12.805 0.570 ;
     RECT 12.545 0.830 12.805 0.850 ;
     RECT 12.545 2.130 12.805 3.170 ;
     RECT 13.055 0.570 13.315 0.930 ;
     RECT 14.585 0.570 14.845 3.170 ;
     RECT 15.065 1.350 15.385 1.650 ;
     RECT 15.585 1.870 17.170 2.130 ;
     RECT 15.605 0.570 15.865 1.870 ;
     RECT 15.605 2.130 15.865 3.170 ;
     RECT 16.115 0.570 16.375 1.170 ;
     RECT 16.115 2.310 16.375 3.170 ;
     RECT 16.340 1.350 16.885 1.390 ;
     RECT 16.340 1.390 16.905 1.650 ;
     RECT 16.625 0.570 16.885 1.170 ;
     RECT 16.850 1.830 17.170 1.870 ;
     RECT 17.135 2.310 17.395 3.170 ;
     RECT 17.615 1.350 17.935 1.650 ;
     RECT 2.345 0.570 2.605 1.170 ;
     RECT 2.345 2.310 2.605 3.170 ;
     RECT 2.855 0.570 3.115 1.870 ;
     RECT 2.855 2.130 3.115 3.170 ;
     RECT 3.335 1.350 3.655 1.650 ;
     RECT 3.875 0.570 4.135 3.170 ;
     RECT 5.405 0.570 5.665 0.930 ;
     RECT 5.895 1.870 7.215 2.130 ;
     RECT 5.915 0.550 6.175 0.570 ;
     RECT 5.915 0.570 6.685 0.830 ;
     RECT 5.915 0.830 6.175 0.850 ;
     RECT 5.915 2.130 6.175 3.170 ;
     RECT 6.425 0.830 6.685 1.170 ;
     RECT 6.915 1.390 7.735 1.650 ;
     RECT 6.935 0.570 7.195 1.390 ;
     RECT 6.935 1.650 7.195 1.870 ;
     RECT 7.415 1.350 7.735 1.390 ;
     RECT 7.925 1.830 8.245 2.130 ;
     RECT 7.955 0.570 8.215 1.170 ;
     RECT 8.465 2.310 8.725 3.200 ;
     RECT 8.690 1.830 9.010 1.870 ;
     RECT 8.690 1.870 9.765 2.130 ;
     RECT 8.955 1.390 10.030 1.650 ;
     RECT 8.975 0.570 9.235 1.390 ;
     RECT 8.975 2.310 9.235 3.170 ;
     RECT 9.485 0.570 9.745 1.170 ;
     RECT 9.485 2.130 9.745 3.170 ;
     RECT 9.710 1.350 10.030 1.390 ;
     RECT 9.995 2.310 10.255 3.200 ;
   LAYER Metal2 ;
     RECT 0.845 0.455 1.045 1.645 ;
     RECT 1.310 2.900 2.620 3.100 ;
     RECT 1.865 0.875 2.065 1.645 ;
     RECT 10.025 2.905 10.225 2.950 ;
     RECT 10.025 3.150 10.225 3.195 ;
     RECT 10.535 1.835 10.735 2.845 ;
     RECT 12.575 0.555 12.775 1.585 ;
     RECT 13.085 1.355 13.285 2.425 ;
     RECT 14.105 1.355 14.305 2.425 ;
     RECT 14.615 2.340 14.815 3.060 ;
     RECT 15.125 1.320 15.325 2.040 ;
     RECT 16.100 2.900 17.410 3.100 ;
     RECT 16.145 0.605 16.345 2.900 ;
     RECT 16.145 3.100 16.345 3.145 ;
     RECT 16.655 0.455 16.855 1.645 ;
     RECT 17.675 0.875 17.875 1.645 ;
     RECT 2.375 0.455 2.575 2.900 ;
     RECT 2.375 3.100 2.575 3.145 ;
     RECT 3.395 1.320 3.595 2.040 ;
     RECT 3.905 2.340 4.105 3.060 ;
     RECT 4.415 1.355 4.615 2.425 ;
     RECT 5.435 1.355 5.635 2.425 ;
     RECT 5.945 0.555 6.145 1.585 ;
     RECT 7.940 0.650 9.250 0.850 ;
     RECT 7.985 1.835 8.185 2.845 ;
     RECT 8.450 2.950 10.270 3.150 ;
     RECT 8.495 2.905 8.695 2.950 ;
     RECT 8.495 3.150 8.695 3.195 ;
     RECT 9.005 0.605 9.205 0.650 ;
     RECT 9.005 0.850 9.205 2.645 ;
     RECT 9.470 0.650 10.780 0.850 ;
     RECT 9.515 0.605 9.715 0.650 ;
     RECT 9.515 0.850 9.715 2.645 ;
   LAYER Metal3 ;
     RECT 0.800 0.500 16.900 0.700 ;
     RECT 1.820 0.920 17.920 1.120 ;
     RECT 3.350 1.760 9.250 1.960 ;
     RECT 3.860 2.600 14.860 2.800 ;
     RECT 4.370 2.180 14.350 2.380 ;
     RECT 5.900 1.340 12.820 1.540 ;
     RECT 9.470 1.760 15.370 1.960 ;
  END
END dtsaff_1

MACRO isolo_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN isolo_1 0 0 ;
  SIZE 2.880 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.213200 ;
    PORT
     LAYER Metal1 ;
       RECT 1.400 1.830 1.720 2.130 ;
    END
  END A
  PIN ISO
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.101400 ;
    PORT
     LAYER Metal1 ;
       RECT 1.940 1.830 2.260 2.130 ;
    END
  END ISO
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.659600 ;
    PORT
     LAYER Metal1 ;
       RECT 0.090 0.940 0.385 1.170 ;
       RECT 0.090 1.170 0.250 2.130 ;
       RECT 0.090 2.130 0.385 2.360 ;
       RECT 0.125 0.550 0.385 0.940 ;
       RECT 0.125 2.360 0.385 3.170 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
     LAYER Metal1 ;
       RECT 0.000 3.560 2.880 4.000 ;
       RECT 0.635 2.130 0.895 2.370 ;
       RECT 0.635 2.370 0.925 3.170 ;
       RECT 0.650 3.170 0.910 3.560 ;
       RECT 1.685 2.370 1.945 2.890 ;
       RECT 1.685 2.890 1.975 3.170 ;
       RECT 1.700 3.170 1.960 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
     LAYER Metal1 ;
       RECT 0.000 -0.220 2.880 0.220 ;
       RECT 0.635 0.550 0.910 0.570 ;
       RECT 0.635 0.570 0.925 1.130 ;
       RECT 0.635 1.130 0.895 1.170 ;
       RECT 0.650 0.220 0.910 0.550 ;
       RECT 2.285 0.415 2.505 0.675 ;
       RECT 2.315 0.220 2.475 0.415 ;
    END
  END VSS
  OBS
   LAYER Metal1 ;
     RECT 0.430 1.350 0.700 1.700 ;
     RECT 0.890 1.350 1.210 1.390 ;
     RECT 0.890 1.390 2.670 1.650 ;
     RECT 1.175 0.570 1.435 1.130 ;
     RECT 1.175 2.370 1.435 3.170 ;
     RECT 1.685 0.570 1.945 1.130 ;
     RECT 2.225 2.890 2.670 3.170 ;
     RECT 2.285 0.925 2.670 1.185 ;
     RECT 2.440 1.185 2.670 1.390 ;
     RECT 2.440 1.650 2.670 2.890 ;
     RECT 2.440 3.170 2.670 3.220 ;
   LAYER Metal2 ;
     RECT 0.445 1.400 1.915 1.600 ;
     RECT 0.490 1.600 0.690 2.850 ;
     RECT 0.490 2.850 1.405 3.050 ;
     RECT 1.205 2.805 1.405 2.850 ;
     RECT 1.205 3.050 1.405 3.095 ;
     RECT 1.715 0.675 1.915 1.400 ;
     RECT 1.715 1.600 1.915 1.645 ;
  END
END isolo_1

END LIBRARY
