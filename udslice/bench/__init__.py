# Benches and studies
