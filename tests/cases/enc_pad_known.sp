* pad sweep of the noise measure on the noiseless CR-RC stand-in: only the leakage's 2qI remains, 0.01091 fC at
* every pad and gain (as in noise_known), and the pad capacitor is read back at each point in order
* expect pad_pf 20 1e-6
* expect pad_pf 20 1e-6
* expect pad_pf 40 1e-6
* expect pad_pf 40 1e-6
* expect pad_pf 60 1e-6
* expect pad_pf 60 1e-6
* expect pad_pf 80 1e-6
* expect pad_pf 80 1e-6
* expect pad_pf 100 1e-6
* expect pad_pf 100 1e-6
* expect pad_pf 120 1e-6
* expect pad_pf 120 1e-6
* expect enc_fc 0.01091 0.0002
.include standin_crrc.spice
.include ../../benches/enc_pad.sp
