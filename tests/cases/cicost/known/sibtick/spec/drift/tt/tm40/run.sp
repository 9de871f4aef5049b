.include ../../../../../benches/trimmed.sp
