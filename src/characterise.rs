// characterise
