# ----------------------------------------------------------------------
# largest_mirror.yaml: mirror at every maximum of the loader
# ----------------------------------------------------------------------

cell: largest_mirror
about: mirror at every maximum of the loader
primitive: mirror
device: pfet_01v8
ports: [VG, DA, DB, DC, DD, DE, DF, DG, DH, DJ, DK, DL, DM, DP, DQ, DS, DT, VDD]
unit: {w: 10.0, l: 10.0, fingers: 16}
source: VDD
gate: VG
groups:
  A: {units: 16, drain: DA}
  B: {units: 16, drain: DB}
  C: {units: 16, drain: DC}
  D: {units: 16, drain: DD}
  E: {units: 16, drain: DE}
  F: {units: 16, drain: DF}
  G: {units: 16, drain: DG}
  H: {units: 16, drain: DH}
  J: {units: 16, drain: DJ}
  K: {units: 16, drain: DK}
  L: {units: 16, drain: DL}
  M: {units: 16, drain: DM}
  P: {units: 16, drain: DP}
  Q: {units: 16, drain: DQ}
  S: {units: 16, drain: DS}
  T: {units: 16, drain: DT}
pattern:
  - ADGKPTCFJMSBEHLQ
  - FJMSBEHLQADGKPTC
  - LQADGKPTCFJMSBEH
  - TCFJMSBEHLQADGKP
  - EHLQADGKPTCFJMSB
  - KPTCFJMSBEHLQADG
  - SBEHLQADGKPTCFJM
  - DGKPTCFJMSBEHLQA
  - AQLHEBSMJFCTPKGD
  - MJFCTPKGDAQLHEBS
  - GDAQLHEBSMJFCTPK
  - BSMJFCTPKGDAQLHE
  - PKGDAQLHEBSMJFCT
  - HEBSMJFCTPKGDAQL
  - CTPKGDAQLHEBSMJF
  - QLHEBSMJFCTPKGDA
dummies: 2
ring: nwell
rail: VDD
