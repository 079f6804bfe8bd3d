kit: sky130A
ratios: {mirror_k: 0.375, ccm_m: 2
  copy: [0.5
cells:
  - rx_path: {
