// Errors as a share of their limit, in tenths up to the limit and one bin past it. Each bin
// holds the shares up to and including its upper edge, because the gates pass an error equal
// to the limit: such an error lands in the last bin under the limit, never past it.
pub const EDGES: [f64; 11] = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0];

pub fn bins(shares: &[f64]) -> Vec<usize> {
    let mut counts = vec![0; EDGES.len()];
    for share in shares {
        // A share that is not a number or below zero lands in the last bin, past the limit.
        let bin = if *share >= 0.0 { EDGES[1..].iter().position(|edge| *share <= *edge) } else { None };
        let bin = bin.unwrap_or(EDGES.len() - 1);
        counts[bin] += 1;
    }
    counts
}

pub fn text(kind: &str, counts: &[usize]) -> String {
    let mut out = format!("{kind}:");
    for (k, count) in counts.iter().enumerate() {
        let label = if k + 1 < EDGES.len() { format!("<={:.1}", EDGES[k + 1]) } else { ">1.0".to_string() };
        out.push_str(&format!(" {label} {count}"));
    }
    out
}

// PNG
// An 8-bit grey image of one bar per bin, black on white, stored without compression so that
// no crate is needed: deflate's stored blocks inside a zlib stream.
pub fn png(counts: &[usize]) -> Vec<u8> {
    const BAR: usize = 12;
    const HEIGHT: usize = 100;
    let width = BAR * counts.len().max(1);
    let most = counts.iter().copied().max().unwrap_or(0).max(1);
    let mut raw = Vec::with_capacity((width + 1) * HEIGHT);
    for row in 0..HEIGHT {
        raw.push(0);
        for x in 0..width {
            let count = counts.get(x / BAR).copied().unwrap_or(0);
            let top = HEIGHT - (count * HEIGHT).div_ceil(most);
            let inside = row >= top && count > 0 && x % BAR != 0 && x % BAR != BAR - 1;
            raw.push(if inside { 0 } else { 255 });
        }
    }

    let mut zlib = vec![0x78, 0x01];
    let blocks: Vec<&[u8]> = raw.chunks(65_535).collect();
    for (k, block) in blocks.iter().enumerate() {
        zlib.push(u8::from(k + 1 == blocks.len()));
        let len = block.len() as u16;
        zlib.extend_from_slice(&len.to_le_bytes());
        zlib.extend_from_slice(&(!len).to_le_bytes());
        zlib.extend_from_slice(block);
    }
    zlib.extend_from_slice(&adler32(&raw).to_be_bytes());

    let mut out = vec![0x89, b'P', b'N', b'G', 0x0d, 0x0a, 0x1a, 0x0a];
    let mut header = Vec::new();
    header.extend_from_slice(&(width as u32).to_be_bytes());
    header.extend_from_slice(&(HEIGHT as u32).to_be_bytes());
    header.extend_from_slice(&[8, 0, 0, 0, 0]);
    chunk(&mut out, b"IHDR", &header);
    chunk(&mut out, b"IDAT", &zlib);
    chunk(&mut out, b"IEND", &[]);
    out
}

fn chunk(out: &mut Vec<u8>, kind: &[u8; 4], data: &[u8]) {
    out.extend_from_slice(&(data.len() as u32).to_be_bytes());
    let mut body = kind.to_vec();
    body.extend_from_slice(data);
    out.extend_from_slice(&body);
    out.extend_from_slice(&crc32(&body).to_be_bytes());
}

fn crc32(bytes: &[u8]) -> u32 {
    let mut crc = 0xffff_ffffu32;
    for byte in bytes {
        crc ^= u32::from(*byte);
        for _ in 0..8 {
            crc = if crc & 1 == 1 { (crc >> 1) ^ 0xedb8_8320 } else { crc >> 1 };
        }
    }
    !crc
}

fn adler32(bytes: &[u8]) -> u32 {
    let (mut a, mut b) = (1u32, 0u32);
    for byte in bytes {
        a = (a + u32::from(*byte)) % 65_521;
        b = (b + a) % 65_521;
    }
    (b << 16) | a
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn shares_fall_in_their_tenths_and_past_the_limit() {
        let counts = bins(&[0.0, 0.05, 0.1, 0.1001, 0.99, 1.0, 1.0001, 1.7, f64::NAN]);
        assert_eq!(counts[0], 3);
        assert_eq!(counts[1], 1);
        assert_eq!(counts[9], 2);
        assert_eq!(counts[10], 3);
        assert_eq!(counts.iter().sum::<usize>(), 9);
    }

    // The gates pass an error equal to the limit, so its bin is the last one under the limit.
    #[test]
    fn an_error_at_the_limit_is_not_past_it() {
        let counts = bins(&[1.0]);
        assert_eq!(counts[EDGES.len() - 2], 1);
        assert_eq!(counts[EDGES.len() - 1], 0);
        assert_eq!(bins(&[1.0 + f64::EPSILON])[EDGES.len() - 1], 1);
    }

    // Replay divides an error in ps by its limit, the path check a percentage by 10%. An error
    // equal to its limit divides to exactly one, and the next value up lands past it.
    #[test]
    fn an_error_equal_to_any_limit_stays_in_the_last_bin_under_it() {
        let delays_ns = [0.0917, 0.3333, 0.4681, 1.2345];
        let mut limits: Vec<f64> = vec![2.0, 5.0, 10.0];
        limits.extend(delays_ns.iter().map(|ns| ns * 1000.0 * 5.0 / 100.0));
        for limit in limits {
            let counts = bins(&[limit / limit]);
            assert_eq!(counts[EDGES.len() - 2], 1, "limit {limit}");
            let past = bins(&[limit.next_up() / limit]);
            assert_eq!(past[EDGES.len() - 1], 1, "limit {limit}");
        }
    }

    // A share below zero or at infinity is no error figure, so it is counted past the limit
    // where it shows, as a share that is not a number is.
    #[test]
    fn garbled_shares_land_past_the_limit() {
        let counts = bins(&[-0.25, f64::NEG_INFINITY, f64::INFINITY, f64::NAN]);
        assert_eq!(counts[EDGES.len() - 1], 4);
        assert_eq!(counts.iter().sum::<usize>(), 4);
        assert_eq!(bins(&[-0.0])[0], 1);
    }

    #[test]
    fn checksums_by_hand() {
        // The IEND chunk's CRC of every PNG, and the Adler-32 of "Wikipedia".
        assert_eq!(crc32(b"IEND"), 0xae42_6082);
        assert_eq!(adler32(b"Wikipedia"), 0x11e6_0398);
    }

    #[test]
    fn png_has_its_signature_size_and_end() {
        let image = png(&[3, 0, 1]);
        assert_eq!(&image[..8], &[0x89, b'P', b'N', b'G', 0x0d, 0x0a, 0x1a, 0x0a]);
        assert_eq!(&image[16..20], &36u32.to_be_bytes());
        assert_eq!(&image[20..24], &100u32.to_be_bytes());
        assert_eq!(&image[image.len() - 8..image.len() - 4], b"IEND");
    }

    // Rows of grey values, read back through the stored zlib blocks.
    fn pixels(image: &[u8]) -> Vec<Vec<u8>> {
        let width = u32::from_be_bytes(image[16..20].try_into().unwrap()) as usize;
        let mut at = 8;
        let mut zlib = Vec::new();
        while at < image.len() {
            let len = u32::from_be_bytes(image[at..at + 4].try_into().unwrap()) as usize;
            if &image[at + 4..at + 8] == b"IDAT" {
                zlib.extend_from_slice(&image[at + 8..at + 8 + len]);
            }
            at += len + 12;
        }
        let mut raw = Vec::new();
        let mut block = 2;
        loop {
            let last = zlib[block] == 1;
            let len = u16::from_le_bytes([zlib[block + 1], zlib[block + 2]]) as usize;
            raw.extend_from_slice(&zlib[block + 5..block + 5 + len]);
            block += 5 + len;
            if last {
                break;
            }
        }
        assert_eq!(adler32(&raw).to_be_bytes(), zlib[block..block + 4]);
        raw.chunks(width + 1).map(|row| row[1..].to_vec()).collect()
    }

    fn bar_heights(image: &[u8], bars: usize) -> Vec<usize> {
        let rows = pixels(image);
        (0..bars).map(|k| rows.iter().filter(|row| row[k * 12 + 6] == 0).count()).collect()
    }

    #[test]
    fn tallest_bar_reaches_the_top_in_either_order() {
        assert_eq!(bar_heights(&png(&[3, 1]), 2), [100, 34]);
        assert_eq!(bar_heights(&png(&[1, 3]), 2), [34, 100]);
        assert_eq!(bar_heights(&png(&[0, 0]), 2), [0, 0]);
    }

    #[test]
    fn text_names_every_bin() {
        let line = text("delay", &bins(&[0.25]));
        assert!(line.starts_with("delay: <=0.1 0 <=0.2 0 <=0.3 1"));
        assert!(line.ends_with(">1.0 0"));
    }
}
