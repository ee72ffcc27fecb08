VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO amrail__clkbuf_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN amrail__clkbuf_2 0.000 0.000 ;
  SIZE 2.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A
    ANTENNAGATEAREA 0.189000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.580 0.325 1.750 ;
    END
  END A
  PIN X
    ANTENNADIFFAREA 0.515200 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.595 1.580 1.765 1.750 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 2.400 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.250 0.245 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.250 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 2.400 3.575 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 2.400 0.085 ;
      RECT 0.180 0.085 0.350 1.225 ;
      RECT 1.130 0.085 1.300 1.285 ;
      RECT 1.990 0.085 2.160 1.285 ;
      RECT 1.560 0.615 1.595 1.750 ;
      RECT 1.595 0.615 1.730 1.580 ;
      RECT 0.610 0.895 0.780 2.690 ;
      RECT 0.110 1.580 0.155 1.750 ;
      RECT 0.325 1.580 0.440 1.750 ;
      RECT 0.780 1.580 1.390 1.750 ;
      RECT 1.560 1.750 1.730 3.025 ;
      RECT 0.180 2.020 0.350 3.245 ;
      RECT 1.130 2.030 1.300 3.245 ;
      RECT 1.990 2.030 2.160 3.245 ;
      RECT 0.000 3.245 2.400 3.415 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 1.115 -0.085 1.285 0.085 ;
      RECT 1.595 -0.085 1.765 0.085 ;
      RECT 2.075 -0.085 2.245 0.085 ;
      RECT 0.155 3.245 0.325 3.415 ;
      RECT 0.635 3.245 0.805 3.415 ;
      RECT 1.115 3.245 1.285 3.415 ;
      RECT 1.595 3.245 1.765 3.415 ;
      RECT 2.075 3.245 2.245 3.415 ;
  END
END amrail__clkbuf_2

MACRO amrail__clkbuf_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN amrail__clkbuf_4 0.000 0.000 ;
  SIZE 3.360 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A
    ANTENNAGATEAREA 0.189000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.580 0.325 1.750 ;
    END
  END A
  PIN X
    ANTENNADIFFAREA 1.030400 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.075 1.580 2.245 1.750 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 3.360 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.250 0.245 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.250 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 3.360 3.575 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 3.360 0.085 ;
      RECT 0.180 0.085 0.350 1.225 ;
      RECT 1.130 0.085 1.300 1.285 ;
      RECT 1.990 0.085 2.160 1.285 ;
      RECT 2.850 0.085 3.020 1.285 ;
      RECT 1.560 0.615 1.730 3.025 ;
      RECT 2.420 0.615 2.590 3.025 ;
      RECT 0.610 0.895 0.780 2.690 ;
      RECT 0.110 1.580 0.155 1.750 ;
      RECT 0.325 1.580 0.440 1.750 ;
      RECT 0.780 1.580 1.390 1.750 ;
      RECT 1.730 1.580 2.075 1.750 ;
      RECT 2.245 1.580 2.420 1.750 ;
      RECT 0.180 2.020 0.350 3.245 ;
      RECT 1.130 2.030 1.300 3.245 ;
      RECT 1.990 2.030 2.160 3.245 ;
      RECT 2.850 2.030 3.020 3.245 ;
      RECT 0.000 3.245 3.360 3.415 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 1.115 -0.085 1.285 0.085 ;
      RECT 1.595 -0.085 1.765 0.085 ;
      RECT 2.075 -0.085 2.245 0.085 ;
      RECT 2.555 -0.085 2.725 0.085 ;
      RECT 3.035 -0.085 3.205 0.085 ;
      RECT 0.155 3.245 0.325 3.415 ;
      RECT 0.635 3.245 0.805 3.415 ;
      RECT 1.115 3.245 1.285 3.415 ;
      RECT 1.595 3.245 1.765 3.415 ;
      RECT 2.075 3.245 2.245 3.415 ;
      RECT 2.555 3.245 2.725 3.415 ;
      RECT 3.035 3.245 3.205 3.415 ;
  END
END amrail__clkbuf_4

MACRO amrail__fill_1
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN amrail__fill_1 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 0.480 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.250 0.245 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.250 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.480 3.575 ;
    END
  END VPWR
END amrail__fill_1

MACRO amrail__fill_2
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN amrail__fill_2 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 0.960 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.250 0.245 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.250 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.960 3.575 ;
    END
  END VPWR
END amrail__fill_2

MACRO amrail__fill_4
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN amrail__fill_4 0.000 0.000 ;
  SIZE 1.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 1.920 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.250 0.245 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.250 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 1.920 3.575 ;
    END
  END VPWR
END amrail__fill_4

MACRO amrail__fill_8
  CLASS CORE SPACER ;
  ORIGIN 0.000 0.000 ;
  FOREIGN amrail__fill_8 0.000 0.000 ;
  SIZE 3.840 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 3.840 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.250 0.245 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.250 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 3.840 3.575 ;
    END
  END VPWR
END amrail__fill_8

MACRO amrail__inv_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN amrail__inv_1 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A
    ANTENNAGATEAREA 0.189000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.580 0.325 1.750 ;
    END
  END A
  PIN Y
    ANTENNADIFFAREA 0.333900 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.580 0.805 1.750 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 0.960 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.250 0.245 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.250 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.960 3.575 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.960 0.085 ;
      RECT 0.180 0.085 0.350 1.225 ;
      RECT 0.610 0.895 0.635 1.750 ;
      RECT 0.635 0.895 0.780 1.580 ;
      RECT 0.110 1.580 0.155 1.750 ;
      RECT 0.325 1.580 0.440 1.750 ;
      RECT 0.610 1.750 0.780 2.690 ;
      RECT 0.180 2.020 0.350 3.245 ;
      RECT 0.000 3.245 0.960 3.415 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.155 3.245 0.325 3.415 ;
      RECT 0.635 3.245 0.805 3.415 ;
  END
END amrail__inv_1

MACRO amrail__inv_2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN amrail__inv_2 0.000 0.000 ;
  SIZE 1.440 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A
    ANTENNAGATEAREA 0.378000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.580 0.325 1.750 ;
    END
  END A
  PIN Y
    ANTENNADIFFAREA 0.352800 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.580 0.805 1.750 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 1.440 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.250 0.245 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.250 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 1.440 3.575 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 1.440 0.085 ;
      RECT 0.180 0.085 0.350 1.225 ;
      RECT 1.040 0.085 1.210 1.225 ;
      RECT 0.610 0.895 0.635 1.750 ;
      RECT 0.635 0.895 0.780 1.580 ;
      RECT 0.110 1.580 0.155 1.750 ;
      RECT 0.325 1.580 0.440 1.750 ;
      RECT 0.610 1.750 0.780 2.690 ;
      RECT 0.180 2.020 0.350 3.245 ;
      RECT 1.040 2.020 1.210 3.245 ;
      RECT 0.000 3.245 1.440 3.415 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 1.115 -0.085 1.285 0.085 ;
      RECT 0.155 3.245 0.325 3.415 ;
      RECT 0.635 3.245 0.805 3.415 ;
      RECT 1.115 3.245 1.285 3.415 ;
  END
END amrail__inv_2

MACRO amrail__invhs_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN amrail__invhs_1 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A
    ANTENNAGATEAREA 0.189000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.580 0.325 1.750 ;
    END
  END A
  PIN Y
    ANTENNADIFFAREA 0.333900 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.580 0.805 1.750 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 0.960 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.250 0.245 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.250 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.960 3.575 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.960 0.085 ;
      RECT 0.180 0.085 0.350 1.305 ;
      RECT 0.610 0.975 0.635 1.750 ;
      RECT 0.635 0.975 0.780 1.580 ;
      RECT 0.110 1.580 0.155 1.750 ;
      RECT 0.325 1.580 0.440 1.750 ;
      RECT 0.610 1.750 0.780 2.770 ;
      RECT 0.180 2.100 0.350 3.245 ;
      RECT 0.000 3.245 0.960 3.415 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.155 3.245 0.325 3.415 ;
      RECT 0.635 3.245 0.805 3.415 ;
  END
END amrail__invhs_1

MACRO amrail__invls_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN amrail__invls_1 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN A
    ANTENNAGATEAREA 0.189000 ;
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.155 1.580 0.325 1.750 ;
    END
  END A
  PIN Y
    ANTENNADIFFAREA 0.333900 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.580 0.805 1.750 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 0.960 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.250 0.245 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.250 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.960 3.575 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.960 0.085 ;
      RECT 0.180 0.085 0.350 1.285 ;
      RECT 0.610 0.615 0.635 1.750 ;
      RECT 0.635 0.615 0.780 1.580 ;
      RECT 0.110 1.580 0.155 1.750 ;
      RECT 0.325 1.580 0.440 1.750 ;
      RECT 0.610 1.750 0.780 2.410 ;
      RECT 0.180 2.080 0.350 3.245 ;
      RECT 0.000 3.245 0.960 3.415 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.155 3.245 0.325 3.415 ;
      RECT 0.635 3.245 0.805 3.415 ;
  END
END amrail__invls_1

MACRO amrail__tap
  CLASS CORE WELLTAP ;
  ORIGIN 0.000 0.000 ;
  FOREIGN amrail__tap 0.000 0.000 ;
  SIZE 0.480 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 0.480 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.250 0.245 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.250 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.480 3.575 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.480 0.085 ;
      RECT 0.155 0.085 0.325 1.065 ;
      RECT 0.155 2.255 0.325 3.245 ;
      RECT 0.000 3.245 0.480 3.415 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.155 3.245 0.325 3.415 ;
  END
END amrail__tap

MACRO amrail__tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0.000 0.000 ;
  FOREIGN amrail__tiehi 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN HI
    ANTENNADIFFAREA 0.111300 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 1.950 0.805 2.120 ;
    END
  END HI
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 0.960 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.250 0.245 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.250 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.960 3.575 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.960 0.085 ;
      RECT 0.180 0.085 0.350 1.275 ;
      RECT 0.610 0.945 0.780 1.580 ;
      RECT 0.110 1.580 0.780 1.750 ;
      RECT 0.610 1.950 0.635 2.360 ;
      RECT 0.180 2.030 0.350 3.245 ;
      RECT 0.635 2.120 0.780 2.360 ;
      RECT 0.000 3.245 0.960 3.415 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.155 3.245 0.325 3.415 ;
      RECT 0.635 3.245 0.805 3.415 ;
  END
END amrail__tiehi

MACRO amrail__tielo
  CLASS CORE TIELOW ;
  ORIGIN 0.000 0.000 ;
  FOREIGN amrail__tielo 0.000 0.000 ;
  SIZE 0.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE unit ;
  PIN LO
    ANTENNADIFFAREA 0.111300 ;
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.635 0.840 0.805 1.010 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.245 0.960 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.250 0.245 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.250 3.330 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.085 0.960 3.575 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.085 0.960 0.085 ;
      RECT 0.180 0.085 0.350 1.275 ;
      RECT 0.610 0.840 0.635 1.275 ;
      RECT 0.635 1.010 0.780 1.275 ;
      RECT 0.110 1.580 0.780 1.750 ;
      RECT 0.610 1.750 0.780 2.360 ;
      RECT 0.180 2.030 0.350 3.245 ;
      RECT 0.000 3.245 0.960 3.415 ;
    LAYER mcon ;
      RECT 0.155 -0.085 0.325 0.085 ;
      RECT 0.635 -0.085 0.805 0.085 ;
      RECT 0.155 3.245 0.325 3.415 ;
      RECT 0.635 3.245 0.805 3.415 ;
  END
END amrail__tielo

END LIBRARY
