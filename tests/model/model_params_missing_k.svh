// ILFD model parameters, malformed

// Test input that leaves K[2] unset, so the model must stop at time 0.
task automatic load_params;
  AMP_COUNT = 3;

  AMP_VPP[0] = 0.15; AMP_VPP[1] = 0.25; AMP_VPP[2] = 0.40;
  Q[0] = 10.0;       Q[1] = 9.5;        Q[2] = 9.0;
  K[0] = 0.20;       K[1] = 0.30;
  F0_HZ[0][0] = 1.672e9; F0_HZ[0][1] = 1.670e9; F0_HZ[0][2] = 1.668e9;
  F0_HZ[1][0] = 1.648e9; F0_HZ[1][1] = 1.646e9; F0_HZ[1][2] = 1.644e9;
  F0_HZ[2][0] = 1.624e9; F0_HZ[2][1] = 1.622e9; F0_HZ[2][2] = 1.620e9;
  F0_HZ[3][0] = 1.600e9; F0_HZ[3][1] = 1.598e9; F0_HZ[3][2] = 1.596e9;
  F0_HZ[4][0] = 1.576e9; F0_HZ[4][1] = 1.574e9; F0_HZ[4][2] = 1.572e9;
  F0_HZ[5][0] = 1.552e9; F0_HZ[5][1] = 1.550e9; F0_HZ[5][2] = 1.548e9;
  F0_HZ[6][0] = 1.528e9; F0_HZ[6][1] = 1.526e9; F0_HZ[6][2] = 1.524e9;
  F0_HZ[7][0] = 1.504e9; F0_HZ[7][1] = 1.502e9; F0_HZ[7][2] = 1.500e9;
endtask
