VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ldo_top
  CLASS BLOCK ;
  FOREIGN ldo_top 0.000 0.000 ;
  ORIGIN 0 0 ;
  SIZE 252.720 BY 290.370 ;
  SYMMETRY X Y ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 112.020 0.000 118.020 290.370 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 119.720 0.000 125.720 290.370 ;
    END
  END VDD
  PIN VOUT
    DIRECTION OUTPUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 127.420 0.000 133.420 290.370 ;
    END
  END VOUT
  PIN VSENSE
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 88.180 0.000 88.480 1.000 ;
    END
  END VSENSE
  PIN VREF
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 80.0000 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 85.780 0.000 86.080 1.000 ;
    END
  END VREF
  PIN IBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 10.0000 LAYER Metal4 ;
    ANTENNADIFFAREA 1.3600 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 79.480 0.000 79.780 1.000 ;
    END
  END IBIAS
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.5200 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 0.000 0.000 0.300 1.000 ;
    END
  END PD
  PIN BIAS_EN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1950 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 1.200 0.000 1.500 1.000 ;
    END
  END BIAS_EN
  PIN SS_RELEASE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1950 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 2.400 0.000 2.700 1.000 ;
    END
  END SS_RELEASE
  PIN PG_RAW
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5100 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 3.600 0.000 3.900 1.000 ;
    END
  END PG_RAW
  PIN TRIM0
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1950 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 4.800 0.000 5.100 1.000 ;
    END
  END TRIM0
  PIN TRIM1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1950 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 6.000 0.000 6.300 1.000 ;
    END
  END TRIM1
  PIN TRIM2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1950 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 7.200 0.000 7.500 1.000 ;
    END
  END TRIM2
  PIN TRIM3
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1950 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 8.400 0.000 8.700 1.000 ;
    END
  END TRIM3
  PIN TRIM4
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1950 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 9.600 0.000 9.900 1.000 ;
    END
  END TRIM4
  OBS
    LAYER Metal1 ;
      RECT 54.000 2.000 72.000 6.000 ;
      RECT 58.000 6.000 60.000 14.000 ;
      RECT 68.000 6.000 70.000 16.000 ;
      RECT 56.000 14.000 60.000 16.000 ;
      RECT 32.000 24.000 66.000 26.000 ;
      RECT 66.000 24.000 72.000 26.000 ;
      RECT 36.000 26.000 66.000 28.000 ;
      RECT 66.000 26.000 70.000 34.000 ;
      RECT 36.000 28.000 40.000 32.000 ;
      RECT 42.000 28.000 44.000 30.000 ;
      RECT 46.000 28.000 48.000 30.000 ;
      RECT 50.000 28.000 52.000 30.000 ;
      RECT 54.000 28.000 56.000 30.000 ;
      RECT 58.000 28.000 60.000 30.000 ;
      RECT 62.000 28.000 64.000 30.000 ;
      RECT 116.000 38.000 118.000 42.000 ;
      RECT 130.000 38.000 132.000 40.000 ;
      RECT 32.000 42.000 58.000 44.000 ;
      RECT 36.000 44.000 56.000 48.000 ;
      RECT 32.000 52.000 50.000 56.000 ;
      RECT 100.000 52.000 102.000 56.000 ;
      RECT 114.000 52.000 116.000 54.000 ;
      RECT 36.000 56.000 50.000 58.000 ;
      RECT 98.000 66.000 206.000 68.000 ;
      RECT 206.000 66.000 220.000 70.000 ;
      RECT 32.000 68.000 48.000 72.000 ;
      RECT 100.000 68.000 160.000 70.000 ;
      RECT 166.000 68.000 170.000 70.000 ;
      RECT 176.000 68.000 180.000 70.000 ;
      RECT 186.000 68.000 190.000 70.000 ;
      RECT 196.000 68.000 200.000 70.000 ;
      RECT 140.000 70.000 146.000 72.000 ;
      RECT 148.000 70.000 152.000 72.000 ;
      RECT 36.000 72.000 48.000 74.000 ;
      RECT 54.000 86.000 72.000 90.000 ;
      RECT 56.000 90.000 70.000 92.000 ;
      RECT 98.000 94.000 204.000 96.000 ;
      RECT 102.000 96.000 104.000 98.000 ;
      RECT 110.000 96.000 114.000 100.000 ;
      RECT 120.000 96.000 124.000 100.000 ;
      RECT 130.000 96.000 132.000 100.000 ;
      RECT 132.000 96.000 134.000 98.000 ;
      RECT 140.000 96.000 144.000 98.000 ;
      RECT 150.000 96.000 154.000 98.000 ;
      RECT 160.000 96.000 164.000 98.000 ;
      RECT 170.000 96.000 174.000 100.000 ;
      RECT 180.000 96.000 184.000 100.000 ;
      RECT 190.000 96.000 194.000 100.000 ;
      RECT 200.000 96.000 202.000 100.000 ;
      RECT 100.000 98.000 104.000 100.000 ;
      RECT 54.000 100.000 72.000 104.000 ;
      RECT 56.000 104.000 70.000 106.000 ;
      RECT 98.000 108.000 228.000 110.000 ;
      RECT 228.000 108.000 236.000 120.000 ;
      RECT 102.000 110.000 194.000 112.000 ;
      RECT 194.000 110.000 196.000 118.000 ;
      RECT 198.000 110.000 200.000 120.000 ;
      RECT 202.000 110.000 206.000 120.000 ;
      RECT 208.000 110.000 210.000 120.000 ;
      RECT 212.000 110.000 216.000 120.000 ;
      RECT 218.000 110.000 220.000 120.000 ;
      RECT 222.000 110.000 226.000 120.000 ;
      RECT 100.000 112.000 194.000 114.000 ;
      RECT 110.000 114.000 122.000 116.000 ;
      RECT 142.000 114.000 178.000 122.000 ;
      RECT 192.000 118.000 196.000 120.000 ;
      RECT 26.000 132.000 72.000 136.000 ;
      RECT 28.000 136.000 70.000 138.000 ;
      RECT 28.000 138.000 30.000 140.000 ;
      RECT 32.000 138.000 34.000 140.000 ;
      RECT 42.000 138.000 44.000 140.000 ;
      RECT 46.000 138.000 70.000 144.000 ;
      RECT 44.000 144.000 70.000 146.000 ;
      RECT 44.000 146.000 66.000 148.000 ;
      RECT 98.000 150.000 158.000 154.000 ;
      RECT 102.000 154.000 156.000 158.000 ;
      RECT 100.000 158.000 156.000 160.000 ;
      RECT 10.000 166.000 70.000 168.000 ;
      RECT 20.000 168.000 22.000 172.000 ;
      RECT 30.000 168.000 34.000 172.000 ;
      RECT 42.000 168.000 46.000 172.000 ;
      RECT 54.000 168.000 58.000 172.000 ;
      RECT 66.000 168.000 68.000 172.000 ;
      RECT 18.000 180.000 70.000 184.000 ;
      RECT 20.000 184.000 22.000 188.000 ;
      RECT 30.000 184.000 34.000 188.000 ;
      RECT 42.000 184.000 46.000 188.000 ;
      RECT 54.000 184.000 58.000 188.000 ;
      RECT 66.000 184.000 68.000 188.000 ;
      RECT 18.000 192.000 68.000 196.000 ;
      RECT 10.000 196.000 18.000 200.000 ;
      RECT 20.000 196.000 22.000 198.000 ;
      RECT 28.000 196.000 32.000 198.000 ;
      RECT 42.000 196.000 44.000 198.000 ;
      RECT 54.000 196.000 56.000 198.000 ;
      RECT 18.000 208.000 72.000 210.000 ;
      RECT 20.000 210.000 22.000 212.000 ;
      RECT 30.000 210.000 34.000 212.000 ;
      RECT 42.000 210.000 46.000 212.000 ;
      RECT 54.000 210.000 62.000 212.000 ;
      RECT 64.000 210.000 70.000 212.000 ;
      RECT 10.000 212.000 18.000 214.000 ;
      RECT 98.000 214.000 214.000 218.000 ;
      RECT 100.000 228.000 214.000 232.000 ;
      RECT 98.000 238.000 244.000 242.000 ;
      RECT 126.000 252.000 244.000 256.000 ;
      RECT 152.000 260.000 218.000 262.000 ;
      RECT 98.000 262.000 218.000 264.000 ;
      RECT 98.000 264.000 212.000 266.000 ;
      RECT 100.000 266.000 212.000 268.000 ;
    LAYER Metal2 ;
      RECT 56.000 2.000 58.000 14.000 ;
      RECT 56.000 14.000 60.000 22.000 ;
      RECT 68.000 14.000 70.000 22.000 ;
      RECT 34.000 24.000 36.000 30.000 ;
      RECT 38.000 26.000 68.000 30.000 ;
      RECT 34.000 30.000 68.000 32.000 ;
      RECT 34.000 32.000 70.000 40.000 ;
      RECT 116.000 38.000 118.000 52.000 ;
      RECT 130.000 38.000 132.000 66.000 ;
      RECT 36.000 40.000 38.000 42.000 ;
      RECT 42.000 40.000 44.000 42.000 ;
      RECT 46.000 40.000 48.000 42.000 ;
      RECT 58.000 40.000 64.000 42.000 ;
      RECT 34.000 42.000 36.000 50.000 ;
      RECT 36.000 46.000 56.000 50.000 ;
      RECT 38.000 50.000 52.000 54.000 ;
      RECT 34.000 52.000 36.000 54.000 ;
      RECT 100.000 52.000 102.000 62.000 ;
      RECT 114.000 52.000 118.000 64.000 ;
      RECT 34.000 54.000 50.000 62.000 ;
      RECT 34.000 62.000 48.000 64.000 ;
      RECT 38.000 64.000 48.000 66.000 ;
      RECT 38.000 66.000 46.000 68.000 ;
      RECT 98.000 66.000 102.000 68.000 ;
      RECT 150.000 66.000 152.000 80.000 ;
      RECT 152.000 66.000 156.000 86.000 ;
      RECT 156.000 66.000 160.000 82.000 ;
      RECT 166.000 66.000 170.000 84.000 ;
      RECT 176.000 66.000 180.000 80.000 ;
      RECT 186.000 66.000 190.000 80.000 ;
      RECT 196.000 66.000 200.000 80.000 ;
      RECT 206.000 66.000 208.000 80.000 ;
      RECT 208.000 66.000 210.000 84.000 ;
      RECT 34.000 68.000 36.000 76.000 ;
      RECT 98.000 68.000 142.000 78.000 ;
      RECT 142.000 68.000 150.000 80.000 ;
      RECT 210.000 68.000 212.000 84.000 ;
      RECT 212.000 68.000 220.000 86.000 ;
      RECT 36.000 70.000 38.000 82.000 ;
      RECT 38.000 70.000 42.000 86.000 ;
      RECT 42.000 70.000 46.000 84.000 ;
      RECT 46.000 70.000 48.000 80.000 ;
      RECT 100.000 78.000 122.000 92.000 ;
      RECT 122.000 78.000 126.000 90.000 ;
      RECT 126.000 78.000 140.000 88.000 ;
      RECT 142.000 80.000 150.000 88.000 ;
      RECT 208.000 84.000 210.000 86.000 ;
      RECT 56.000 86.000 58.000 104.000 ;
      RECT 58.000 88.000 70.000 100.000 ;
      RECT 100.000 92.000 106.000 94.000 ;
      RECT 110.000 92.000 116.000 94.000 ;
      RECT 98.000 94.000 102.000 96.000 ;
      RECT 98.000 96.000 104.000 102.000 ;
      RECT 110.000 96.000 114.000 106.000 ;
      RECT 120.000 96.000 124.000 108.000 ;
      RECT 130.000 96.000 134.000 106.000 ;
      RECT 140.000 96.000 144.000 108.000 ;
      RECT 150.000 96.000 154.000 108.000 ;
      RECT 160.000 96.000 162.000 108.000 ;
      RECT 162.000 96.000 164.000 106.000 ;
      RECT 170.000 96.000 174.000 108.000 ;
      RECT 180.000 96.000 184.000 106.000 ;
      RECT 190.000 96.000 192.000 104.000 ;
      RECT 192.000 96.000 194.000 102.000 ;
      RECT 200.000 96.000 202.000 102.000 ;
      RECT 56.000 104.000 62.000 108.000 ;
      RECT 62.000 104.000 70.000 114.000 ;
      RECT 56.000 108.000 58.000 112.000 ;
      RECT 60.000 108.000 62.000 120.000 ;
      RECT 98.000 108.000 102.000 112.000 ;
      RECT 108.000 110.000 112.000 112.000 ;
      RECT 114.000 110.000 118.000 114.000 ;
      RECT 120.000 110.000 144.000 120.000 ;
      RECT 98.000 112.000 114.000 114.000 ;
      RECT 176.000 112.000 194.000 118.000 ;
      RECT 62.000 114.000 68.000 118.000 ;
      RECT 98.000 114.000 120.000 120.000 ;
      RECT 176.000 118.000 196.000 126.000 ;
      RECT 198.000 118.000 200.000 142.000 ;
      RECT 202.000 118.000 206.000 142.000 ;
      RECT 208.000 118.000 210.000 130.000 ;
      RECT 212.000 118.000 216.000 126.000 ;
      RECT 218.000 118.000 220.000 130.000 ;
      RECT 222.000 118.000 226.000 126.000 ;
      RECT 228.000 118.000 236.000 126.000 ;
      RECT 98.000 120.000 176.000 126.000 ;
      RECT 100.000 126.000 114.000 132.000 ;
      RECT 114.000 126.000 118.000 146.000 ;
      RECT 118.000 126.000 124.000 140.000 ;
      RECT 124.000 126.000 144.000 130.000 ;
      RECT 146.000 126.000 174.000 144.000 ;
      RECT 176.000 126.000 186.000 128.000 ;
      RECT 188.000 126.000 190.000 128.000 ;
      RECT 192.000 126.000 194.000 144.000 ;
      RECT 214.000 126.000 216.000 140.000 ;
      RECT 224.000 126.000 226.000 142.000 ;
      RECT 228.000 126.000 232.000 142.000 ;
      RECT 176.000 128.000 192.000 132.000 ;
      RECT 124.000 130.000 142.000 138.000 ;
      RECT 26.000 132.000 30.000 136.000 ;
      RECT 104.000 132.000 114.000 150.000 ;
      RECT 180.000 132.000 182.000 144.000 ;
      RECT 184.000 132.000 186.000 144.000 ;
      RECT 188.000 132.000 190.000 144.000 ;
      RECT 36.000 134.000 44.000 136.000 ;
      RECT 26.000 136.000 46.000 144.000 ;
      RECT 212.000 140.000 216.000 142.000 ;
      RECT 26.000 144.000 70.000 150.000 ;
      RECT 28.000 150.000 46.000 152.000 ;
      RECT 48.000 150.000 66.000 152.000 ;
      RECT 98.000 150.000 102.000 160.000 ;
      RECT 28.000 152.000 34.000 156.000 ;
      RECT 36.000 152.000 46.000 156.000 ;
      RECT 48.000 152.000 64.000 158.000 ;
      RECT 102.000 152.000 156.000 160.000 ;
      RECT 30.000 156.000 34.000 162.000 ;
      RECT 40.000 156.000 42.000 166.000 ;
      RECT 42.000 156.000 46.000 162.000 ;
      RECT 48.000 158.000 62.000 162.000 ;
      RECT 98.000 160.000 100.000 210.000 ;
      RECT 100.000 160.000 104.000 212.000 ;
      RECT 106.000 160.000 108.000 212.000 ;
      RECT 110.000 160.000 112.000 214.000 ;
      RECT 114.000 160.000 116.000 214.000 ;
      RECT 118.000 160.000 122.000 212.000 ;
      RECT 124.000 160.000 126.000 212.000 ;
      RECT 128.000 160.000 130.000 214.000 ;
      RECT 132.000 160.000 134.000 214.000 ;
      RECT 136.000 160.000 140.000 212.000 ;
      RECT 142.000 160.000 144.000 212.000 ;
      RECT 146.000 160.000 148.000 214.000 ;
      RECT 150.000 160.000 152.000 214.000 ;
      RECT 48.000 162.000 64.000 164.000 ;
      RECT 10.000 166.000 22.000 180.000 ;
      RECT 30.000 170.000 34.000 182.000 ;
      RECT 42.000 170.000 44.000 174.000 ;
      RECT 44.000 170.000 46.000 176.000 ;
      RECT 54.000 170.000 56.000 178.000 ;
      RECT 56.000 170.000 58.000 182.000 ;
      RECT 66.000 170.000 70.000 172.000 ;
      RECT 66.000 172.000 68.000 178.000 ;
      RECT 66.000 178.000 70.000 182.000 ;
      RECT 10.000 180.000 14.000 182.000 ;
      RECT 16.000 180.000 22.000 182.000 ;
      RECT 18.000 182.000 22.000 206.000 ;
      RECT 30.000 184.000 34.000 192.000 ;
      RECT 42.000 184.000 46.000 192.000 ;
      RECT 54.000 184.000 56.000 190.000 ;
      RECT 56.000 184.000 58.000 192.000 ;
      RECT 66.000 184.000 68.000 190.000 ;
      RECT 68.000 184.000 70.000 188.000 ;
      RECT 66.000 190.000 70.000 192.000 ;
      RECT 28.000 194.000 30.000 204.000 ;
      RECT 30.000 194.000 32.000 206.000 ;
      RECT 40.000 194.000 42.000 204.000 ;
      RECT 42.000 194.000 44.000 206.000 ;
      RECT 52.000 194.000 54.000 200.000 ;
      RECT 54.000 194.000 56.000 206.000 ;
      RECT 64.000 194.000 68.000 200.000 ;
      RECT 10.000 196.000 18.000 206.000 ;
      RECT 10.000 206.000 14.000 208.000 ;
      RECT 16.000 206.000 22.000 208.000 ;
      RECT 18.000 208.000 22.000 228.000 ;
      RECT 30.000 208.000 32.000 218.000 ;
      RECT 32.000 208.000 34.000 224.000 ;
      RECT 42.000 208.000 44.000 220.000 ;
      RECT 44.000 208.000 46.000 228.000 ;
      RECT 54.000 208.000 58.000 210.000 ;
      RECT 62.000 208.000 66.000 210.000 ;
      RECT 54.000 210.000 64.000 216.000 ;
      RECT 64.000 210.000 66.000 222.000 ;
      RECT 66.000 210.000 68.000 224.000 ;
      RECT 68.000 210.000 70.000 226.000 ;
      RECT 10.000 212.000 16.000 226.000 ;
      RECT 16.000 212.000 18.000 228.000 ;
      RECT 100.000 212.000 108.000 214.000 ;
      RECT 118.000 212.000 126.000 214.000 ;
      RECT 136.000 212.000 144.000 214.000 ;
      RECT 98.000 214.000 102.000 240.000 ;
      RECT 54.000 216.000 62.000 220.000 ;
      RECT 102.000 216.000 106.000 218.000 ;
      RECT 128.000 216.000 130.000 242.000 ;
      RECT 132.000 216.000 134.000 238.000 ;
      RECT 208.000 216.000 210.000 238.000 ;
      RECT 210.000 216.000 212.000 234.000 ;
      RECT 56.000 220.000 62.000 228.000 ;
      RECT 10.000 226.000 14.000 228.000 ;
      RECT 126.000 232.000 128.000 256.000 ;
      RECT 240.000 232.000 242.000 256.000 ;
      RECT 238.000 234.000 240.000 242.000 ;
      RECT 154.000 240.000 156.000 252.000 ;
      RECT 158.000 240.000 160.000 252.000 ;
      RECT 162.000 240.000 164.000 252.000 ;
      RECT 166.000 240.000 168.000 252.000 ;
      RECT 170.000 240.000 172.000 252.000 ;
      RECT 174.000 240.000 176.000 252.000 ;
      RECT 178.000 240.000 180.000 252.000 ;
      RECT 182.000 240.000 184.000 252.000 ;
      RECT 186.000 240.000 188.000 252.000 ;
      RECT 190.000 240.000 192.000 252.000 ;
      RECT 194.000 240.000 196.000 252.000 ;
      RECT 198.000 240.000 200.000 252.000 ;
      RECT 202.000 240.000 204.000 252.000 ;
      RECT 206.000 240.000 208.000 252.000 ;
      RECT 210.000 240.000 212.000 252.000 ;
      RECT 214.000 240.000 216.000 258.000 ;
      RECT 152.000 252.000 214.000 262.000 ;
      RECT 214.000 258.000 218.000 262.000 ;
      RECT 98.000 262.000 102.000 264.000 ;
      RECT 124.000 262.000 126.000 272.000 ;
      RECT 98.000 264.000 124.000 270.000 ;
      RECT 126.000 264.000 212.000 274.000 ;
      RECT 100.000 270.000 124.000 272.000 ;
      RECT 102.000 272.000 124.000 278.000 ;
      RECT 126.000 274.000 210.000 278.000 ;
      RECT 104.000 278.000 124.000 280.000 ;
      RECT 128.000 278.000 210.000 280.000 ;
      RECT 106.000 280.000 124.000 282.000 ;
      RECT 130.000 280.000 210.000 282.000 ;
      RECT 110.000 282.000 124.000 284.000 ;
      RECT 134.000 282.000 160.000 284.000 ;
      RECT 168.000 282.000 172.000 284.000 ;
      RECT 180.000 282.000 188.000 284.000 ;
      RECT 196.000 282.000 202.000 284.000 ;
      RECT 114.000 284.000 124.000 286.000 ;
      RECT 138.000 284.000 156.000 286.000 ;
      RECT 180.000 284.000 182.000 288.000 ;
      RECT 182.000 284.000 184.000 286.000 ;
      RECT 116.000 286.000 120.000 288.000 ;
      RECT 120.000 286.000 124.000 290.000 ;
      RECT 140.000 286.000 152.000 288.000 ;
      RECT 146.000 288.000 148.000 290.000 ;
    LAYER Metal3 ;
      RECT 80.000 0.000 94.000 2.000 ;
      RECT 56.000 16.000 98.000 18.000 ;
      RECT 54.000 18.000 98.000 20.000 ;
      RECT 54.000 20.000 86.000 22.000 ;
      RECT 34.000 34.000 80.000 36.000 ;
      RECT 34.000 36.000 86.000 40.000 ;
      RECT 36.000 40.000 64.000 42.000 ;
      RECT 34.000 48.000 78.000 52.000 ;
      RECT 38.000 52.000 52.000 54.000 ;
      RECT 96.000 54.000 226.000 58.000 ;
      RECT 0.000 58.000 40.000 60.000 ;
      RECT 44.000 58.000 50.000 62.000 ;
      RECT 96.000 58.000 244.000 60.000 ;
      RECT 0.000 60.000 44.000 62.000 ;
      RECT 100.000 60.000 104.000 62.000 ;
      RECT 106.000 60.000 120.000 62.000 ;
      RECT 34.000 62.000 50.000 64.000 ;
      RECT 102.000 62.000 186.000 64.000 ;
      RECT 38.000 64.000 48.000 68.000 ;
      RECT 104.000 64.000 186.000 66.000 ;
      RECT 96.000 70.000 152.000 76.000 ;
      RECT 34.000 72.000 48.000 78.000 ;
      RECT 152.000 74.000 216.000 78.000 ;
      RECT 98.000 76.000 152.000 78.000 ;
      RECT 36.000 78.000 48.000 82.000 ;
      RECT 96.000 78.000 216.000 80.000 ;
      RECT 96.000 80.000 210.000 82.000 ;
      RECT 38.000 82.000 42.000 86.000 ;
      RECT 42.000 82.000 48.000 84.000 ;
      RECT 144.000 82.000 208.000 84.000 ;
      RECT 208.000 82.000 220.000 86.000 ;
      RECT 136.000 84.000 156.000 86.000 ;
      RECT 124.000 86.000 150.000 88.000 ;
      RECT 100.000 88.000 118.000 90.000 ;
      RECT 120.000 88.000 138.000 90.000 ;
      RECT 100.000 90.000 122.000 92.000 ;
      RECT 0.000 92.000 66.000 94.000 ;
      RECT 68.000 92.000 74.000 94.000 ;
      RECT 100.000 92.000 116.000 94.000 ;
      RECT 58.000 94.000 70.000 96.000 ;
      RECT 2.000 96.000 68.000 98.000 ;
      RECT 54.000 98.000 86.000 100.000 ;
      RECT 98.000 98.000 202.000 104.000 ;
      RECT 110.000 104.000 184.000 106.000 ;
      RECT 56.000 106.000 78.000 110.000 ;
      RECT 120.000 106.000 174.000 108.000 ;
      RECT 56.000 110.000 80.000 112.000 ;
      RECT 60.000 112.000 70.000 114.000 ;
      RECT 58.000 114.000 62.000 116.000 ;
      RECT 62.000 114.000 68.000 118.000 ;
      RECT 56.000 116.000 62.000 120.000 ;
      RECT 96.000 122.000 236.000 126.000 ;
      RECT 44.000 126.000 60.000 130.000 ;
      RECT 118.000 126.000 134.000 128.000 ;
      RECT 26.000 128.000 44.000 130.000 ;
      RECT 96.000 128.000 220.000 130.000 ;
      RECT 96.000 130.000 192.000 132.000 ;
      RECT 96.000 132.000 170.000 134.000 ;
      RECT 96.000 134.000 166.000 136.000 ;
      RECT 118.000 136.000 148.000 138.000 ;
      RECT 118.000 138.000 172.000 140.000 ;
      RECT 140.000 140.000 232.000 142.000 ;
      RECT 114.000 142.000 194.000 144.000 ;
      RECT 112.000 144.000 140.000 146.000 ;
      RECT 26.000 146.000 78.000 150.000 ;
      RECT 100.000 146.000 114.000 148.000 ;
      RECT 104.000 148.000 114.000 150.000 ;
      RECT 32.000 150.000 66.000 152.000 ;
      RECT 102.000 150.000 156.000 164.000 ;
      RECT 20.000 152.000 62.000 154.000 ;
      RECT 20.000 154.000 80.000 156.000 ;
      RECT 12.000 156.000 64.000 158.000 ;
      RECT 14.000 158.000 60.000 160.000 ;
      RECT 14.000 160.000 46.000 162.000 ;
      RECT 52.000 160.000 92.000 164.000 ;
      RECT 48.000 162.000 52.000 166.000 ;
      RECT 10.000 164.000 48.000 166.000 ;
      RECT 52.000 164.000 86.000 166.000 ;
      RECT 32.000 172.000 46.000 174.000 ;
      RECT 20.000 174.000 58.000 178.000 ;
      RECT 12.000 176.000 16.000 178.000 ;
      RECT 10.000 178.000 70.000 182.000 ;
      RECT 32.000 186.000 46.000 188.000 ;
      RECT 32.000 188.000 58.000 190.000 ;
      RECT 10.000 190.000 70.000 192.000 ;
      RECT 30.000 196.000 56.000 202.000 ;
      RECT 56.000 198.000 68.000 200.000 ;
      RECT 20.000 200.000 22.000 202.000 ;
      RECT 20.000 202.000 56.000 204.000 ;
      RECT 10.000 204.000 22.000 208.000 ;
      RECT 22.000 204.000 56.000 206.000 ;
      RECT 98.000 206.000 126.000 210.000 ;
      RECT 126.000 208.000 174.000 212.000 ;
      RECT 26.000 212.000 70.000 216.000 ;
      RECT 100.000 212.000 200.000 214.000 ;
      RECT 20.000 216.000 70.000 218.000 ;
      RECT 102.000 216.000 120.000 218.000 ;
      RECT 20.000 218.000 58.000 220.000 ;
      RECT 20.000 220.000 66.000 222.000 ;
      RECT 2.000 222.000 70.000 226.000 ;
      RECT 10.000 226.000 62.000 228.000 ;
      RECT 98.000 230.000 244.000 234.000 ;
      RECT 96.000 234.000 242.000 238.000 ;
      RECT 148.000 254.000 216.000 256.000 ;
      RECT 150.000 256.000 218.000 258.000 ;
      RECT 152.000 258.000 218.000 260.000 ;
      RECT 98.000 266.000 126.000 268.000 ;
      RECT 98.000 268.000 152.000 270.000 ;
      RECT 4.000 270.000 128.000 272.000 ;
      RECT 146.000 270.000 164.000 272.000 ;
      RECT 166.000 270.000 216.000 272.000 ;
      RECT 4.000 272.000 136.000 274.000 ;
      RECT 148.000 272.000 212.000 274.000 ;
      RECT 6.000 274.000 144.000 276.000 ;
      RECT 150.000 274.000 212.000 276.000 ;
      RECT 8.000 276.000 152.000 278.000 ;
      RECT 154.000 276.000 174.000 278.000 ;
      RECT 186.000 276.000 198.000 278.000 ;
      RECT 104.000 278.000 210.000 280.000 ;
      RECT 106.000 280.000 210.000 282.000 ;
      RECT 110.000 282.000 202.000 284.000 ;
      RECT 114.000 284.000 184.000 286.000 ;
      RECT 116.000 286.000 182.000 288.000 ;
      RECT 120.000 288.000 148.000 290.000 ;
    LAYER Metal4 ;
      RECT 0.300 0.000 1.200 1.000 ;
      RECT 1.500 0.000 2.400 1.000 ;
      RECT 2.700 0.000 3.600 1.000 ;
      RECT 3.900 0.000 4.800 1.000 ;
      RECT 5.100 0.000 6.000 1.000 ;
      RECT 6.300 0.000 7.200 1.000 ;
      RECT 7.500 0.000 8.400 1.000 ;
      RECT 8.700 0.000 9.600 1.000 ;
      RECT 9.900 0.000 12.000 156.000 ;
      RECT 78.000 0.000 79.480 1.000 ;
      RECT 79.780 0.000 85.780 1.000 ;
      RECT 86.080 0.000 88.180 1.000 ;
      RECT 88.480 0.000 94.000 54.000 ;
      RECT 0.000 1.000 9.900 96.000 ;
      RECT 78.000 1.000 88.480 34.000 ;
      RECT 110.000 2.000 134.000 60.000 ;
      RECT 94.000 16.000 98.000 54.000 ;
      RECT 46.000 34.000 48.000 84.000 ;
      RECT 76.000 34.000 88.480 48.000 ;
      RECT 34.000 36.000 36.000 48.000 ;
      RECT 44.000 36.000 46.000 84.000 ;
      RECT 38.000 38.000 42.000 60.000 ;
      RECT 224.000 40.000 226.000 58.000 ;
      RECT 242.000 40.000 244.000 60.000 ;
      RECT 142.000 42.000 146.000 58.000 ;
      RECT 160.000 42.000 164.000 60.000 ;
      RECT 184.000 42.000 186.000 66.000 ;
      RECT 202.000 42.000 204.000 60.000 ;
      RECT 34.000 48.000 38.000 60.000 ;
      RECT 72.000 48.000 88.480 60.000 ;
      RECT 88.480 54.000 100.000 60.000 ;
      RECT 212.000 56.000 214.000 238.000 ;
      RECT 100.000 58.000 104.000 62.000 ;
      RECT 142.000 58.000 148.000 64.000 ;
      RECT 34.000 60.000 40.000 78.000 ;
      RECT 40.000 60.000 42.000 82.000 ;
      RECT 42.000 60.000 44.000 84.000 ;
      RECT 72.000 60.000 98.000 70.000 ;
      RECT 106.000 60.000 134.000 62.000 ;
      RECT 100.000 62.000 134.000 86.000 ;
      RECT 144.000 64.000 148.000 138.000 ;
      RECT 72.000 70.000 100.000 76.000 ;
      RECT 72.000 76.000 78.000 150.000 ;
      RECT 78.000 76.000 94.000 156.000 ;
      RECT 70.000 78.000 72.000 90.000 ;
      RECT 96.000 78.000 100.000 82.000 ;
      RECT 136.000 78.000 138.000 84.000 ;
      RECT 140.000 80.000 144.000 138.000 ;
      RECT 136.000 84.000 140.000 138.000 ;
      RECT 100.000 86.000 136.000 138.000 ;
      RECT 68.000 90.000 72.000 94.000 ;
      RECT 60.000 92.000 62.000 118.000 ;
      RECT 62.000 92.000 64.000 114.000 ;
      RECT 58.000 94.000 60.000 130.000 ;
      RECT 64.000 94.000 66.000 114.000 ;
      RECT 68.000 94.000 70.000 112.000 ;
      RECT 2.000 96.000 9.900 156.000 ;
      RECT 56.000 96.000 58.000 130.000 ;
      RECT 96.000 122.000 100.000 126.000 ;
      RECT 26.000 124.000 30.000 130.000 ;
      RECT 44.000 124.000 48.000 130.000 ;
      RECT 96.000 128.000 100.000 136.000 ;
      RECT 148.000 130.000 150.000 254.000 ;
      RECT 100.000 138.000 144.000 142.000 ;
      RECT 100.000 142.000 142.000 144.000 ;
      RECT 100.000 144.000 140.000 146.000 ;
      RECT 26.000 146.000 32.000 172.000 ;
      RECT 100.000 146.000 138.000 148.000 ;
      RECT 32.000 148.000 34.000 172.000 ;
      RECT 102.000 148.000 134.000 150.000 ;
      RECT 20.000 150.000 22.000 224.000 ;
      RECT 102.000 150.000 106.000 214.000 ;
      RECT 110.000 150.000 134.000 290.370 ;
      RECT 22.000 154.000 24.000 224.000 ;
      RECT 42.000 154.000 46.000 224.000 ;
      RECT 2.000 156.000 20.000 180.000 ;
      RECT 80.000 156.000 94.000 166.000 ;
      RECT 86.000 166.000 94.000 238.000 ;
      RECT 26.000 172.000 32.000 198.000 ;
      RECT 32.000 172.000 36.000 190.000 ;
      RECT 2.000 180.000 18.000 206.000 ;
      RECT 26.000 198.000 34.000 218.000 ;
      RECT 170.000 204.000 174.000 212.000 ;
      RECT 196.000 204.000 200.000 214.000 ;
      RECT 2.000 206.000 4.000 226.000 ;
      RECT 4.000 206.000 16.000 228.000 ;
      RECT 30.000 218.000 32.000 222.000 ;
      RECT 4.000 228.000 6.000 274.000 ;
      RECT 6.000 228.000 8.000 276.000 ;
      RECT 8.000 228.000 12.000 278.000 ;
      RECT 96.000 234.000 100.000 238.000 ;
      RECT 148.000 254.000 152.000 280.000 ;
      RECT 154.000 258.000 158.000 278.000 ;
      RECT 158.000 258.000 162.000 280.000 ;
      RECT 162.000 258.000 166.000 276.000 ;
      RECT 166.000 258.000 168.000 274.000 ;
      RECT 170.000 258.000 174.000 278.000 ;
      RECT 174.000 258.000 176.000 276.000 ;
      RECT 176.000 258.000 184.000 274.000 ;
      RECT 186.000 258.000 194.000 276.000 ;
      RECT 194.000 258.000 200.000 274.000 ;
      RECT 202.000 258.000 216.000 274.000 ;
      RECT 208.000 274.000 212.000 276.000 ;
    LAYER Metal5 ;
      RECT 110.000 2.000 252.720 42.000 ;
      RECT 110.000 42.000 134.000 290.370 ;
      RECT 142.000 42.000 146.000 44.000 ;
      RECT 160.000 42.000 164.000 44.000 ;
      RECT 184.000 42.000 186.000 44.000 ;
      RECT 202.000 42.000 204.000 44.000 ;
      RECT 224.000 42.000 226.000 44.000 ;
      RECT 242.000 42.000 244.000 44.000 ;
      RECT 80.000 54.000 100.000 58.000 ;
      RECT 86.000 58.000 100.000 60.000 ;
      RECT 92.000 70.000 100.000 76.000 ;
      RECT 70.000 78.000 100.000 82.000 ;
      RECT 16.000 86.000 56.000 126.000 ;
      RECT 72.000 122.000 100.000 126.000 ;
      RECT 26.000 126.000 30.000 128.000 ;
      RECT 44.000 126.000 48.000 128.000 ;
      RECT 78.000 128.000 100.000 132.000 ;
      RECT 80.000 132.000 100.000 134.000 ;
      RECT 84.000 134.000 100.000 136.000 ;
      RECT 158.000 150.000 212.000 204.000 ;
      RECT 170.000 204.000 174.000 206.000 ;
      RECT 196.000 204.000 200.000 206.000 ;
      RECT 90.000 234.000 100.000 238.000 ;
    LAYER TopMetal1 ;
      RECT 110.000 0.000 112.020 290.370 ;
      RECT 118.020 0.000 119.720 290.370 ;
      RECT 125.720 0.000 127.420 290.370 ;
      RECT 133.420 0.000 136.000 42.000 ;
      RECT 136.000 2.000 252.720 42.000 ;
      RECT 133.420 42.000 214.000 44.000 ;
      RECT 240.000 42.000 246.000 46.000 ;
      RECT 133.420 44.000 136.000 290.370 ;
      RECT 160.000 44.000 166.000 46.000 ;
      RECT 200.000 44.000 206.000 46.000 ;
      RECT 16.000 86.000 58.000 126.000 ;
      RECT 42.000 126.000 50.000 130.000 ;
      RECT 156.000 148.000 214.000 206.000 ;
      RECT 194.000 206.000 202.000 208.000 ;
  END
END ldo_top

END LIBRARY
