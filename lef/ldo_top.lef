VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ldo_top
  CLASS BLOCK ;
  FOREIGN ldo_top 0.000 0.000 ;
  ORIGIN 0 0 ;
  SIZE 246.720 BY 238.940 ;
  SYMMETRY X Y ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER TopMetal1 ;
        RECT 106.020 0.000 112.020 238.940 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 113.720 0.000 119.720 238.940 ;
    END
  END VDD
  PIN VOUT
    DIRECTION OUTPUT ;
    USE POWER ;
    PORT
      LAYER TopMetal1 ;
        RECT 121.420 0.000 127.420 238.940 ;
    END
  END VOUT
  PIN VSENSE
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal4 ;
        RECT 82.180 0.000 82.480 1.000 ;
    END
  END VSENSE
  PIN VREF
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 80.0000 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 79.780 0.000 80.080 1.000 ;
    END
  END VREF
  PIN IBIAS
    DIRECTION INPUT ;
    USE ANALOG ;
    ANTENNAGATEAREA 10.0000 LAYER Metal4 ;
    ANTENNADIFFAREA 1.3600 LAYER Metal4 ;
    PORT
      LAYER Metal4 ;
        RECT 73.480 0.000 73.780 1.000 ;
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
  OBS
    LAYER Metal1 ;
      RECT 48.000 2.000 66.000 6.000 ;
      RECT 52.000 6.000 54.000 14.000 ;
      RECT 62.000 6.000 64.000 16.000 ;
      RECT 50.000 14.000 54.000 16.000 ;
      RECT 26.000 24.000 60.000 26.000 ;
      RECT 60.000 24.000 66.000 26.000 ;
      RECT 30.000 26.000 60.000 28.000 ;
      RECT 60.000 26.000 64.000 34.000 ;
      RECT 30.000 28.000 34.000 32.000 ;
      RECT 36.000 28.000 38.000 30.000 ;
      RECT 40.000 28.000 42.000 30.000 ;
      RECT 44.000 28.000 46.000 30.000 ;
      RECT 48.000 28.000 50.000 30.000 ;
      RECT 52.000 28.000 54.000 30.000 ;
      RECT 56.000 28.000 58.000 30.000 ;
      RECT 110.000 38.000 112.000 42.000 ;
      RECT 124.000 38.000 126.000 40.000 ;
      RECT 26.000 42.000 52.000 44.000 ;
      RECT 30.000 44.000 50.000 48.000 ;
      RECT 26.000 52.000 44.000 56.000 ;
      RECT 94.000 52.000 96.000 56.000 ;
      RECT 108.000 52.000 110.000 54.000 ;
      RECT 30.000 56.000 44.000 58.000 ;
      RECT 92.000 66.000 200.000 68.000 ;
      RECT 200.000 66.000 214.000 70.000 ;
      RECT 26.000 68.000 42.000 72.000 ;
      RECT 94.000 68.000 154.000 70.000 ;
      RECT 160.000 68.000 164.000 70.000 ;
      RECT 170.000 68.000 174.000 70.000 ;
      RECT 180.000 68.000 184.000 70.000 ;
      RECT 190.000 68.000 194.000 70.000 ;
      RECT 134.000 70.000 140.000 72.000 ;
      RECT 142.000 70.000 146.000 72.000 ;
      RECT 30.000 72.000 42.000 74.000 ;
      RECT 48.000 86.000 66.000 90.000 ;
      RECT 50.000 90.000 64.000 92.000 ;
      RECT 92.000 94.000 198.000 96.000 ;
      RECT 96.000 96.000 98.000 98.000 ;
      RECT 104.000 96.000 108.000 100.000 ;
      RECT 114.000 96.000 118.000 100.000 ;
      RECT 124.000 96.000 126.000 100.000 ;
      RECT 126.000 96.000 128.000 98.000 ;
      RECT 134.000 96.000 138.000 98.000 ;
      RECT 144.000 96.000 148.000 98.000 ;
      RECT 154.000 96.000 158.000 98.000 ;
      RECT 164.000 96.000 168.000 100.000 ;
      RECT 174.000 96.000 178.000 100.000 ;
      RECT 184.000 96.000 188.000 100.000 ;
      RECT 194.000 96.000 196.000 100.000 ;
      RECT 94.000 98.000 98.000 100.000 ;
      RECT 48.000 100.000 66.000 104.000 ;
      RECT 50.000 104.000 64.000 106.000 ;
      RECT 92.000 108.000 222.000 110.000 ;
      RECT 222.000 108.000 230.000 120.000 ;
      RECT 96.000 110.000 188.000 112.000 ;
      RECT 188.000 110.000 190.000 118.000 ;
      RECT 192.000 110.000 194.000 120.000 ;
      RECT 196.000 110.000 200.000 120.000 ;
      RECT 202.000 110.000 204.000 120.000 ;
      RECT 206.000 110.000 210.000 120.000 ;
      RECT 212.000 110.000 214.000 120.000 ;
      RECT 216.000 110.000 220.000 120.000 ;
      RECT 94.000 112.000 188.000 114.000 ;
      RECT 104.000 114.000 116.000 116.000 ;
      RECT 136.000 114.000 172.000 122.000 ;
      RECT 186.000 118.000 190.000 120.000 ;
      RECT 20.000 132.000 66.000 136.000 ;
      RECT 22.000 136.000 64.000 138.000 ;
      RECT 22.000 138.000 24.000 140.000 ;
      RECT 26.000 138.000 28.000 140.000 ;
      RECT 36.000 138.000 38.000 140.000 ;
      RECT 40.000 138.000 64.000 144.000 ;
      RECT 38.000 144.000 64.000 146.000 ;
      RECT 38.000 146.000 60.000 148.000 ;
      RECT 92.000 150.000 152.000 154.000 ;
      RECT 96.000 154.000 150.000 158.000 ;
      RECT 94.000 158.000 150.000 160.000 ;
      RECT 4.000 166.000 64.000 168.000 ;
      RECT 14.000 168.000 16.000 172.000 ;
      RECT 24.000 168.000 28.000 172.000 ;
      RECT 36.000 168.000 40.000 172.000 ;
      RECT 48.000 168.000 52.000 172.000 ;
      RECT 60.000 168.000 62.000 172.000 ;
      RECT 12.000 180.000 64.000 184.000 ;
      RECT 14.000 184.000 16.000 188.000 ;
      RECT 24.000 184.000 28.000 188.000 ;
      RECT 36.000 184.000 40.000 188.000 ;
      RECT 48.000 184.000 52.000 188.000 ;
      RECT 60.000 184.000 62.000 188.000 ;
      RECT 12.000 192.000 62.000 196.000 ;
      RECT 4.000 196.000 12.000 200.000 ;
      RECT 14.000 196.000 16.000 198.000 ;
      RECT 22.000 196.000 26.000 198.000 ;
      RECT 36.000 196.000 38.000 198.000 ;
      RECT 48.000 196.000 50.000 198.000 ;
      RECT 12.000 208.000 66.000 210.000 ;
      RECT 14.000 210.000 16.000 212.000 ;
      RECT 24.000 210.000 28.000 212.000 ;
      RECT 36.000 210.000 40.000 212.000 ;
      RECT 48.000 210.000 56.000 212.000 ;
      RECT 58.000 210.000 64.000 212.000 ;
      RECT 4.000 212.000 12.000 214.000 ;
      RECT 92.000 214.000 208.000 218.000 ;
      RECT 94.000 228.000 208.000 232.000 ;
    LAYER Metal2 ;
      RECT 50.000 2.000 52.000 14.000 ;
      RECT 50.000 14.000 54.000 22.000 ;
      RECT 62.000 14.000 64.000 22.000 ;
      RECT 28.000 24.000 30.000 30.000 ;
      RECT 32.000 26.000 62.000 30.000 ;
      RECT 28.000 30.000 62.000 32.000 ;
      RECT 28.000 32.000 64.000 40.000 ;
      RECT 110.000 38.000 112.000 52.000 ;
      RECT 124.000 38.000 126.000 66.000 ;
      RECT 30.000 40.000 32.000 42.000 ;
      RECT 36.000 40.000 38.000 42.000 ;
      RECT 40.000 40.000 42.000 42.000 ;
      RECT 52.000 40.000 58.000 42.000 ;
      RECT 28.000 42.000 30.000 50.000 ;
      RECT 30.000 46.000 50.000 50.000 ;
      RECT 32.000 50.000 46.000 54.000 ;
      RECT 28.000 52.000 30.000 54.000 ;
      RECT 94.000 52.000 96.000 62.000 ;
      RECT 108.000 52.000 112.000 64.000 ;
      RECT 28.000 54.000 44.000 62.000 ;
      RECT 28.000 62.000 42.000 64.000 ;
      RECT 32.000 64.000 42.000 66.000 ;
      RECT 32.000 66.000 40.000 68.000 ;
      RECT 92.000 66.000 96.000 68.000 ;
      RECT 144.000 66.000 146.000 80.000 ;
      RECT 146.000 66.000 150.000 86.000 ;
      RECT 150.000 66.000 154.000 82.000 ;
      RECT 160.000 66.000 164.000 84.000 ;
      RECT 170.000 66.000 174.000 80.000 ;
      RECT 180.000 66.000 184.000 80.000 ;
      RECT 190.000 66.000 194.000 80.000 ;
      RECT 200.000 66.000 202.000 80.000 ;
      RECT 202.000 66.000 204.000 84.000 ;
      RECT 28.000 68.000 30.000 76.000 ;
      RECT 92.000 68.000 136.000 78.000 ;
      RECT 136.000 68.000 144.000 80.000 ;
      RECT 204.000 68.000 206.000 84.000 ;
      RECT 206.000 68.000 214.000 86.000 ;
      RECT 30.000 70.000 32.000 82.000 ;
      RECT 32.000 70.000 36.000 86.000 ;
      RECT 36.000 70.000 40.000 84.000 ;
      RECT 40.000 70.000 42.000 80.000 ;
      RECT 94.000 78.000 116.000 92.000 ;
      RECT 116.000 78.000 120.000 90.000 ;
      RECT 120.000 78.000 134.000 88.000 ;
      RECT 136.000 80.000 144.000 88.000 ;
      RECT 202.000 84.000 204.000 86.000 ;
      RECT 50.000 86.000 52.000 104.000 ;
      RECT 52.000 88.000 64.000 100.000 ;
      RECT 94.000 92.000 100.000 94.000 ;
      RECT 104.000 92.000 110.000 94.000 ;
      RECT 92.000 94.000 96.000 96.000 ;
      RECT 92.000 96.000 98.000 102.000 ;
      RECT 104.000 96.000 108.000 106.000 ;
      RECT 114.000 96.000 118.000 108.000 ;
      RECT 124.000 96.000 128.000 106.000 ;
      RECT 134.000 96.000 138.000 108.000 ;
      RECT 144.000 96.000 148.000 108.000 ;
      RECT 154.000 96.000 156.000 108.000 ;
      RECT 156.000 96.000 158.000 106.000 ;
      RECT 164.000 96.000 168.000 108.000 ;
      RECT 174.000 96.000 178.000 106.000 ;
      RECT 184.000 96.000 186.000 104.000 ;
      RECT 186.000 96.000 188.000 102.000 ;
      RECT 194.000 96.000 196.000 102.000 ;
      RECT 50.000 104.000 56.000 108.000 ;
      RECT 56.000 104.000 64.000 114.000 ;
      RECT 50.000 108.000 52.000 112.000 ;
      RECT 54.000 108.000 56.000 120.000 ;
      RECT 92.000 108.000 96.000 112.000 ;
      RECT 102.000 110.000 106.000 112.000 ;
      RECT 108.000 110.000 112.000 114.000 ;
      RECT 114.000 110.000 138.000 120.000 ;
      RECT 92.000 112.000 108.000 114.000 ;
      RECT 170.000 112.000 188.000 118.000 ;
      RECT 56.000 114.000 62.000 118.000 ;
      RECT 92.000 114.000 114.000 120.000 ;
      RECT 170.000 118.000 190.000 126.000 ;
      RECT 192.000 118.000 194.000 142.000 ;
      RECT 196.000 118.000 200.000 142.000 ;
      RECT 202.000 118.000 204.000 130.000 ;
      RECT 206.000 118.000 210.000 126.000 ;
      RECT 212.000 118.000 214.000 130.000 ;
      RECT 216.000 118.000 220.000 126.000 ;
      RECT 222.000 118.000 230.000 126.000 ;
      RECT 92.000 120.000 170.000 126.000 ;
      RECT 94.000 126.000 108.000 132.000 ;
      RECT 108.000 126.000 112.000 146.000 ;
      RECT 112.000 126.000 118.000 140.000 ;
      RECT 118.000 126.000 138.000 130.000 ;
      RECT 140.000 126.000 168.000 144.000 ;
      RECT 170.000 126.000 180.000 128.000 ;
      RECT 182.000 126.000 184.000 128.000 ;
      RECT 186.000 126.000 188.000 144.000 ;
      RECT 208.000 126.000 210.000 140.000 ;
      RECT 218.000 126.000 220.000 142.000 ;
      RECT 222.000 126.000 226.000 142.000 ;
      RECT 170.000 128.000 186.000 132.000 ;
      RECT 118.000 130.000 136.000 138.000 ;
      RECT 20.000 132.000 24.000 136.000 ;
      RECT 98.000 132.000 108.000 150.000 ;
      RECT 174.000 132.000 176.000 144.000 ;
      RECT 178.000 132.000 180.000 144.000 ;
      RECT 182.000 132.000 184.000 144.000 ;
      RECT 30.000 134.000 38.000 136.000 ;
      RECT 20.000 136.000 40.000 144.000 ;
      RECT 206.000 140.000 210.000 142.000 ;
      RECT 20.000 144.000 64.000 150.000 ;
      RECT 22.000 150.000 40.000 152.000 ;
      RECT 42.000 150.000 60.000 152.000 ;
      RECT 92.000 150.000 96.000 160.000 ;
      RECT 22.000 152.000 28.000 156.000 ;
      RECT 30.000 152.000 40.000 156.000 ;
      RECT 42.000 152.000 58.000 158.000 ;
      RECT 96.000 152.000 150.000 160.000 ;
      RECT 24.000 156.000 28.000 162.000 ;
      RECT 34.000 156.000 36.000 166.000 ;
      RECT 36.000 156.000 40.000 162.000 ;
      RECT 42.000 158.000 56.000 162.000 ;
      RECT 92.000 160.000 94.000 210.000 ;
      RECT 94.000 160.000 98.000 212.000 ;
      RECT 100.000 160.000 102.000 212.000 ;
      RECT 104.000 160.000 106.000 214.000 ;
      RECT 108.000 160.000 110.000 214.000 ;
      RECT 112.000 160.000 116.000 212.000 ;
      RECT 118.000 160.000 120.000 212.000 ;
      RECT 122.000 160.000 124.000 214.000 ;
      RECT 126.000 160.000 128.000 214.000 ;
      RECT 130.000 160.000 134.000 212.000 ;
      RECT 136.000 160.000 138.000 212.000 ;
      RECT 140.000 160.000 142.000 214.000 ;
      RECT 144.000 160.000 146.000 214.000 ;
      RECT 42.000 162.000 58.000 164.000 ;
      RECT 4.000 166.000 16.000 180.000 ;
      RECT 24.000 170.000 28.000 182.000 ;
      RECT 36.000 170.000 38.000 174.000 ;
      RECT 38.000 170.000 40.000 176.000 ;
      RECT 48.000 170.000 50.000 178.000 ;
      RECT 50.000 170.000 52.000 182.000 ;
      RECT 60.000 170.000 64.000 172.000 ;
      RECT 60.000 172.000 62.000 178.000 ;
      RECT 60.000 178.000 64.000 182.000 ;
      RECT 4.000 180.000 8.000 182.000 ;
      RECT 10.000 180.000 16.000 182.000 ;
      RECT 12.000 182.000 16.000 206.000 ;
      RECT 24.000 184.000 28.000 192.000 ;
      RECT 36.000 184.000 40.000 192.000 ;
      RECT 48.000 184.000 50.000 190.000 ;
      RECT 50.000 184.000 52.000 192.000 ;
      RECT 60.000 184.000 62.000 190.000 ;
      RECT 62.000 184.000 64.000 188.000 ;
      RECT 60.000 190.000 64.000 192.000 ;
      RECT 22.000 194.000 24.000 204.000 ;
      RECT 24.000 194.000 26.000 206.000 ;
      RECT 34.000 194.000 36.000 204.000 ;
      RECT 36.000 194.000 38.000 206.000 ;
      RECT 46.000 194.000 48.000 200.000 ;
      RECT 48.000 194.000 50.000 206.000 ;
      RECT 58.000 194.000 62.000 200.000 ;
      RECT 4.000 196.000 12.000 206.000 ;
      RECT 4.000 206.000 8.000 208.000 ;
      RECT 10.000 206.000 16.000 208.000 ;
      RECT 12.000 208.000 16.000 228.000 ;
      RECT 24.000 208.000 26.000 218.000 ;
      RECT 26.000 208.000 28.000 224.000 ;
      RECT 36.000 208.000 38.000 220.000 ;
      RECT 38.000 208.000 40.000 228.000 ;
      RECT 48.000 208.000 52.000 210.000 ;
      RECT 56.000 208.000 60.000 210.000 ;
      RECT 48.000 210.000 58.000 216.000 ;
      RECT 58.000 210.000 60.000 222.000 ;
      RECT 60.000 210.000 62.000 224.000 ;
      RECT 62.000 210.000 64.000 226.000 ;
      RECT 4.000 212.000 10.000 226.000 ;
      RECT 10.000 212.000 12.000 228.000 ;
      RECT 94.000 212.000 102.000 214.000 ;
      RECT 112.000 212.000 120.000 214.000 ;
      RECT 130.000 212.000 138.000 214.000 ;
      RECT 92.000 214.000 96.000 234.000 ;
      RECT 48.000 216.000 56.000 220.000 ;
      RECT 96.000 216.000 100.000 218.000 ;
      RECT 126.000 216.000 128.000 238.000 ;
      RECT 202.000 216.000 204.000 238.000 ;
      RECT 204.000 216.000 206.000 234.000 ;
      RECT 50.000 220.000 56.000 228.000 ;
      RECT 4.000 226.000 8.000 228.000 ;
      RECT 124.000 228.000 126.000 236.000 ;
    LAYER Metal3 ;
      RECT 74.000 0.000 88.000 2.000 ;
      RECT 50.000 16.000 92.000 18.000 ;
      RECT 48.000 18.000 92.000 20.000 ;
      RECT 48.000 20.000 80.000 22.000 ;
      RECT 28.000 34.000 74.000 36.000 ;
      RECT 28.000 36.000 80.000 40.000 ;
      RECT 30.000 40.000 58.000 42.000 ;
      RECT 28.000 48.000 72.000 52.000 ;
      RECT 32.000 52.000 46.000 54.000 ;
      RECT 90.000 54.000 220.000 58.000 ;
      RECT 0.000 58.000 34.000 60.000 ;
      RECT 38.000 58.000 44.000 62.000 ;
      RECT 90.000 58.000 238.000 60.000 ;
      RECT 0.000 60.000 38.000 62.000 ;
      RECT 94.000 60.000 98.000 62.000 ;
      RECT 100.000 60.000 114.000 62.000 ;
      RECT 28.000 62.000 44.000 64.000 ;
      RECT 96.000 62.000 180.000 64.000 ;
      RECT 32.000 64.000 42.000 68.000 ;
      RECT 98.000 64.000 180.000 66.000 ;
      RECT 90.000 70.000 146.000 76.000 ;
      RECT 28.000 72.000 42.000 78.000 ;
      RECT 146.000 74.000 210.000 78.000 ;
      RECT 92.000 76.000 146.000 78.000 ;
      RECT 30.000 78.000 42.000 82.000 ;
      RECT 90.000 78.000 210.000 80.000 ;
      RECT 90.000 80.000 204.000 82.000 ;
      RECT 32.000 82.000 36.000 86.000 ;
      RECT 36.000 82.000 42.000 84.000 ;
      RECT 138.000 82.000 202.000 84.000 ;
      RECT 202.000 82.000 214.000 86.000 ;
      RECT 130.000 84.000 150.000 86.000 ;
      RECT 118.000 86.000 144.000 88.000 ;
      RECT 94.000 88.000 112.000 90.000 ;
      RECT 114.000 88.000 132.000 90.000 ;
      RECT 94.000 90.000 116.000 92.000 ;
      RECT 0.000 92.000 60.000 94.000 ;
      RECT 62.000 92.000 68.000 94.000 ;
      RECT 94.000 92.000 110.000 94.000 ;
      RECT 52.000 94.000 64.000 96.000 ;
      RECT 2.000 96.000 62.000 98.000 ;
      RECT 48.000 98.000 80.000 100.000 ;
      RECT 92.000 98.000 196.000 104.000 ;
      RECT 104.000 104.000 178.000 106.000 ;
      RECT 50.000 106.000 72.000 110.000 ;
      RECT 114.000 106.000 168.000 108.000 ;
      RECT 50.000 110.000 74.000 112.000 ;
      RECT 54.000 112.000 64.000 114.000 ;
      RECT 52.000 114.000 56.000 116.000 ;
      RECT 56.000 114.000 62.000 118.000 ;
      RECT 50.000 116.000 56.000 120.000 ;
      RECT 90.000 122.000 230.000 126.000 ;
      RECT 38.000 126.000 54.000 130.000 ;
      RECT 112.000 126.000 128.000 128.000 ;
      RECT 20.000 128.000 38.000 130.000 ;
      RECT 90.000 128.000 214.000 130.000 ;
      RECT 90.000 130.000 186.000 132.000 ;
      RECT 90.000 132.000 164.000 134.000 ;
      RECT 90.000 134.000 160.000 136.000 ;
      RECT 112.000 136.000 142.000 138.000 ;
      RECT 112.000 138.000 166.000 140.000 ;
      RECT 134.000 140.000 226.000 142.000 ;
      RECT 108.000 142.000 188.000 144.000 ;
      RECT 106.000 144.000 134.000 146.000 ;
      RECT 20.000 146.000 72.000 150.000 ;
      RECT 94.000 146.000 108.000 148.000 ;
      RECT 98.000 148.000 108.000 150.000 ;
      RECT 26.000 150.000 60.000 152.000 ;
      RECT 96.000 150.000 150.000 164.000 ;
      RECT 14.000 152.000 56.000 154.000 ;
      RECT 14.000 154.000 74.000 156.000 ;
      RECT 6.000 156.000 58.000 158.000 ;
      RECT 8.000 158.000 54.000 160.000 ;
      RECT 8.000 160.000 40.000 162.000 ;
      RECT 46.000 160.000 86.000 164.000 ;
      RECT 42.000 162.000 46.000 166.000 ;
      RECT 4.000 164.000 42.000 166.000 ;
      RECT 46.000 164.000 80.000 166.000 ;
      RECT 26.000 172.000 40.000 174.000 ;
      RECT 14.000 174.000 52.000 178.000 ;
      RECT 6.000 176.000 10.000 178.000 ;
      RECT 4.000 178.000 64.000 182.000 ;
      RECT 26.000 186.000 40.000 188.000 ;
      RECT 26.000 188.000 52.000 190.000 ;
      RECT 4.000 190.000 64.000 192.000 ;
      RECT 24.000 196.000 50.000 202.000 ;
      RECT 50.000 198.000 62.000 200.000 ;
      RECT 14.000 200.000 16.000 202.000 ;
      RECT 14.000 202.000 50.000 204.000 ;
      RECT 4.000 204.000 16.000 208.000 ;
      RECT 16.000 204.000 50.000 206.000 ;
      RECT 92.000 206.000 120.000 210.000 ;
      RECT 120.000 208.000 168.000 212.000 ;
      RECT 20.000 212.000 64.000 216.000 ;
      RECT 94.000 212.000 194.000 214.000 ;
      RECT 14.000 216.000 64.000 218.000 ;
      RECT 96.000 216.000 114.000 218.000 ;
      RECT 14.000 218.000 52.000 220.000 ;
      RECT 14.000 220.000 60.000 222.000 ;
      RECT 2.000 222.000 64.000 226.000 ;
      RECT 4.000 226.000 56.000 228.000 ;
      RECT 92.000 230.000 208.000 234.000 ;
      RECT 90.000 234.000 140.000 236.000 ;
      RECT 90.000 236.000 130.000 238.000 ;
      RECT 202.000 236.000 208.000 238.000 ;
    LAYER Metal4 ;
      RECT 0.300 0.000 1.200 1.000 ;
      RECT 1.500 0.000 2.400 1.000 ;
      RECT 2.700 0.000 3.600 1.000 ;
      RECT 3.900 0.000 6.000 156.000 ;
      RECT 72.000 0.000 73.480 1.000 ;
      RECT 73.780 0.000 79.780 1.000 ;
      RECT 80.080 0.000 82.180 1.000 ;
      RECT 82.480 0.000 88.000 54.000 ;
      RECT 0.000 1.000 2.000 96.000 ;
      RECT 2.000 1.000 3.900 156.000 ;
      RECT 72.000 1.000 82.480 34.000 ;
      RECT 104.000 2.000 128.000 60.000 ;
      RECT 88.000 16.000 92.000 54.000 ;
      RECT 40.000 34.000 42.000 84.000 ;
      RECT 70.000 34.000 82.480 48.000 ;
      RECT 28.000 36.000 30.000 48.000 ;
      RECT 38.000 36.000 40.000 84.000 ;
      RECT 32.000 38.000 36.000 60.000 ;
      RECT 218.000 40.000 220.000 58.000 ;
      RECT 236.000 40.000 238.000 60.000 ;
      RECT 136.000 42.000 140.000 64.000 ;
      RECT 154.000 42.000 158.000 60.000 ;
      RECT 178.000 42.000 180.000 66.000 ;
      RECT 196.000 42.000 198.000 60.000 ;
      RECT 28.000 48.000 32.000 60.000 ;
      RECT 66.000 48.000 82.480 60.000 ;
      RECT 82.480 54.000 94.000 60.000 ;
      RECT 206.000 56.000 208.000 238.000 ;
      RECT 94.000 58.000 98.000 62.000 ;
      RECT 140.000 58.000 142.000 138.000 ;
      RECT 28.000 60.000 34.000 78.000 ;
      RECT 34.000 60.000 36.000 82.000 ;
      RECT 36.000 60.000 38.000 84.000 ;
      RECT 66.000 60.000 92.000 70.000 ;
      RECT 100.000 60.000 128.000 62.000 ;
      RECT 94.000 62.000 128.000 86.000 ;
      RECT 138.000 64.000 140.000 236.000 ;
      RECT 66.000 70.000 94.000 76.000 ;
      RECT 66.000 76.000 72.000 150.000 ;
      RECT 72.000 76.000 88.000 156.000 ;
      RECT 64.000 78.000 66.000 90.000 ;
      RECT 90.000 78.000 94.000 82.000 ;
      RECT 130.000 78.000 132.000 84.000 ;
      RECT 134.000 80.000 138.000 142.000 ;
      RECT 130.000 84.000 134.000 142.000 ;
      RECT 94.000 86.000 130.000 142.000 ;
      RECT 62.000 90.000 66.000 94.000 ;
      RECT 54.000 92.000 56.000 118.000 ;
      RECT 56.000 92.000 58.000 114.000 ;
      RECT 52.000 94.000 54.000 130.000 ;
      RECT 58.000 94.000 60.000 114.000 ;
      RECT 62.000 94.000 64.000 112.000 ;
      RECT 50.000 96.000 52.000 130.000 ;
      RECT 90.000 122.000 94.000 126.000 ;
      RECT 20.000 124.000 24.000 130.000 ;
      RECT 38.000 124.000 42.000 130.000 ;
      RECT 90.000 128.000 94.000 136.000 ;
      RECT 94.000 142.000 136.000 144.000 ;
      RECT 94.000 144.000 134.000 146.000 ;
      RECT 20.000 146.000 26.000 172.000 ;
      RECT 94.000 146.000 132.000 148.000 ;
      RECT 26.000 148.000 28.000 172.000 ;
      RECT 96.000 148.000 128.000 150.000 ;
      RECT 14.000 150.000 16.000 224.000 ;
      RECT 96.000 150.000 100.000 214.000 ;
      RECT 104.000 150.000 128.000 238.940 ;
      RECT 16.000 154.000 18.000 224.000 ;
      RECT 36.000 154.000 40.000 224.000 ;
      RECT 2.000 156.000 14.000 180.000 ;
      RECT 74.000 156.000 88.000 166.000 ;
      RECT 80.000 166.000 88.000 238.000 ;
      RECT 20.000 172.000 26.000 198.000 ;
      RECT 26.000 172.000 30.000 190.000 ;
      RECT 2.000 180.000 6.000 226.000 ;
      RECT 6.000 180.000 12.000 206.000 ;
      RECT 20.000 198.000 28.000 218.000 ;
      RECT 164.000 204.000 168.000 212.000 ;
      RECT 190.000 204.000 194.000 214.000 ;
      RECT 6.000 206.000 10.000 228.000 ;
      RECT 24.000 218.000 26.000 222.000 ;
      RECT 90.000 234.000 94.000 238.000 ;
    LAYER Metal5 ;
      RECT 104.000 2.000 246.720 42.000 ;
      RECT 104.000 42.000 128.000 238.940 ;
      RECT 136.000 42.000 140.000 44.000 ;
      RECT 154.000 42.000 158.000 44.000 ;
      RECT 178.000 42.000 180.000 44.000 ;
      RECT 196.000 42.000 198.000 44.000 ;
      RECT 218.000 42.000 220.000 44.000 ;
      RECT 236.000 42.000 238.000 44.000 ;
      RECT 74.000 54.000 94.000 58.000 ;
      RECT 80.000 58.000 94.000 60.000 ;
      RECT 86.000 70.000 94.000 76.000 ;
      RECT 64.000 78.000 94.000 82.000 ;
      RECT 10.000 86.000 50.000 126.000 ;
      RECT 66.000 122.000 94.000 126.000 ;
      RECT 20.000 126.000 24.000 128.000 ;
      RECT 38.000 126.000 42.000 128.000 ;
      RECT 72.000 128.000 94.000 132.000 ;
      RECT 74.000 132.000 94.000 134.000 ;
      RECT 78.000 134.000 94.000 136.000 ;
      RECT 152.000 150.000 206.000 204.000 ;
      RECT 164.000 204.000 168.000 206.000 ;
      RECT 190.000 204.000 194.000 206.000 ;
      RECT 84.000 234.000 94.000 238.000 ;
    LAYER TopMetal1 ;
      RECT 104.000 0.000 106.020 238.940 ;
      RECT 112.020 0.000 113.720 238.940 ;
      RECT 119.720 0.000 121.420 238.940 ;
      RECT 127.420 0.000 130.000 42.000 ;
      RECT 130.000 2.000 246.720 42.000 ;
      RECT 127.420 42.000 208.000 44.000 ;
      RECT 234.000 42.000 240.000 46.000 ;
      RECT 127.420 44.000 130.000 238.940 ;
      RECT 154.000 44.000 160.000 46.000 ;
      RECT 194.000 44.000 200.000 46.000 ;
      RECT 10.000 86.000 52.000 126.000 ;
      RECT 36.000 126.000 44.000 130.000 ;
      RECT 150.000 148.000 208.000 206.000 ;
      RECT 188.000 206.000 196.000 208.000 ;
  END
END ldo_top

END LIBRARY
